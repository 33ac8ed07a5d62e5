"""Whole-modulator DC transfer at one input level, from a supply ramp."""
import os
import sys
from pathlib import Path

import measure
import runner
from runner import BenchError, figure

sys.path.insert(0, str(runner.ROOT / "model"))
import characterise  # noqa: E402
import simulate  # noqa: E402

PERIODS = 160
# a decision must follow the held state of cell c once that state lies this far from zero: half again
# the 1.1 uA of the comparator_offset row at the pins, referred to the state through the one-third copy
DECISION_MARGIN_A = 1.5 * 1.1e-6 * 3
MODEL_SEED = 1
SHIFTED = "xcross_low_inp"
RAMP = 500e-9
CLOCK_DELAY = 10e-9
# memory gates of each integrator, and the fingers of its memory devices
MEMORY = {
    "int1": (["xint1.gap", "xint1.gan", "xint1.gbp", "xint1.gbn"], 16),
    "int2": (["xint2.gcp", "xint2.gcn", "xint2.gdp", "xint2.gdn"], 6),
}


def replicas():
    """One memory finger on each memory gate, drain at vx as the memory drains are, so that its
    current follows the held memory current on a drawn integrator too."""
    lines = ["ereplica replica_drain 0 xmod.vx 0 1"]
    names = []
    for paths, _ in MEMORY.values():
        for path in paths:
            name = path.replace(".", "_")
            lines.append(f"vrep_{name} rep_{name} replica_drain 0")
            lines.append(f"xrep_{name} rep_{name} xmod.{path} 0 0 sky130_fd_pr__nfet_01v8 w=1.875 l=1 "
                         "ad=0.544 as=0.544 pd=4.33 ps=4.33")
            names.append(f"i(vrep_{name})")
    return "\n".join(lines) + "\n", names


def holds_schematic_device(netlist, subckt, device):
    """True when the netlist's subcircuit holds the device under its schematic instance name, which an
    extracted netlist of a drawn cell does not keep."""
    inside = False
    for line in netlist.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0] == device:
            return True
    return False


def build_deck(folder, input_fs, sine_fs, sine_hz, trim_code, periods, source_ohm, comparator_shift):
    probes, currents = replicas()
    vectors = ["v(dout)", "v(inp)", "v(inn)"] + currents
    stop = periods * runner.PERIOD + CLOCK_DELAY
    shift = ""
    if comparator_shift:
        # a threshold shift on one latch device stands for a mismatch sample's comparator offset;
        # the probe needs the comparator's schematic names, so the comparator must stay undrawn
        # or the run must use --schematic, as make run_full_scale does
        if not holds_schematic_device(Path(runner.setting("NETLIST")).read_text(errors="replace"), "comparator", SHIFTED):
            raise BenchError(f"the comparator shift needs the comparator's device {SHIFTED} by its schematic name, and "
                             "the netlist holds a drawn comparator: run with --schematic")
        shift = f"alter @m.xmod.xcmp.{SHIFTED}.msky130_fd_pr__nfet_01v8[delvto] = {comparator_shift}\n"
    # reltol 2e-4 with the default trtol of 7. trtol 15 ran 1.33 times faster, but took steps of 0.7 ns
    # across p2's fall, where the latch regenerates with a time constant near 0.17 ns, and turned 10 of
    # 40 decisions at ff_hot and -0.5 FS against pins already 70 to 360 mV apart; with 7 the steps there
    # are at most 0.32 ns and every decision followed the pins (doc/notes/simulation_time.md)
    deck = runner.deck_head("modulator dc transfer")
    deck += (
        f".param input_fs={input_fs} sine_fs={sine_fs} sine_hz={sine_hz} trim_code={trim_code} ramp={RAMP} "
        f"source_ohm={source_ohm}\n"
        f".include {runner.ROOT / 'benches' / 'modulator_bench.sp'}\n"
        + probes +
        # KLU ran 10 periods with the extracted first integrator in 56 s against 94 s with the
        # default sparse solver, with held currents within 0.2 nA
        ".options klu reltol=2e-4 abstol=1e-11 vntol=1e-7\n"
        ".control\n"
        + shift +
        f"save {' '.join(vectors)}\n"
        f"tran 2n {stop} 0 20n\n"
        "set wr_singlescale\n"
        f"wrdata transfer.dat {' '.join(vectors)}\n"
        ".endc\n"
        ".end\n"
    )
    path = folder / "transfer.sp"
    path.write_text(deck)
    return path, len(vectors)


def mean_between(times, column, start, stop):
    total = 0.0
    for t0, t1, y0, y1 in zip(times, times[1:], column, column[1:]):
        a, b = max(t0, start), min(t1, stop)
        if b > a:
            total += (y0 + y1) / 2 * (b - a)
    return total / (stop - start)


def number(name, default, whole=False):
    text = os.environ.get(f"SIGNOFF_{name}", default)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} is {text!r}, not a number")
    if whole:
        if value != int(value):
            raise BenchError(f"SIGNOFF_{name} is {text!r}, not a whole number")
        return int(value)
    return value


def body():
    input_fs = number("INPUT_FS", "0.5")
    sine_fs = number("SINE_FS", "0")
    sine_hz = number("SINE_HZ", "1000")
    trim_code = number("TRIM_CODE", "0", whole=True)
    periods = number("PERIODS", str(PERIODS), whole=True)
    source_ohm = number("SOURCE_OHM", "1e6")
    comparator_shift = number("COMPARATOR_SHIFT_MV", "0") * 1e-3
    if not -16 <= trim_code <= 15:
        raise BenchError(f"trim code {trim_code} is outside -16 to 15")
    if periods < 1 or source_ohm <= 0 or sine_hz <= 0:
        raise BenchError("periods, sine_hz and source_ohm must be positive")
    if abs(input_fs) + abs(sine_fs) > 1:
        raise BenchError(f"input_fs {input_fs} and sine_fs {sine_fs} reach past full scale")
    folder = runner.work_dir()
    deck, count = build_deck(folder, input_fs, sine_fs, sine_hz, trim_code, periods, source_ohm, comparator_shift)
    elapsed, _ = runner.run_ngspice(deck, folder / "transfer.ngspice.log")
    columns = runner.read_columns(folder / "transfer.dat", count)
    times = columns[0]
    stop = periods * runner.PERIOD + CLOCK_DELAY
    if times[-1] < stop * 0.999:
        raise BenchError(f"the run ended at {times[-1]:.4g} s, before {stop:.4g} s")
    figure("seconds_per_period", elapsed / periods)
    if periods < PERIODS:
        # a short run only times the simulation
        return

    # one bit a period, read in the middle of p1
    starts = [CLOCK_DELAY + k * runner.PERIOD for k in range(periods)]
    bits = measure.bits_at(times, columns[1], [t + runner.PERIOD / 4 for t in starts], 0.9)
    mean = measure.triangular_mean(bits)
    error = measure.error_pct(mean, input_fs)

    # held memory currents at the end of each half period, over the averaged bits
    ends = []
    for k in range(measure.FIRST_BIT, periods):
        ends += [starts[k] + runner.PERIOD / 2 - 12e-9, starts[k] + runner.PERIOD - 12e-9]
    held = {}
    traces = []
    column = 4
    for name, (paths, fingers) in MEMORY.items():
        samples = []
        for path in paths:
            # the probe source takes the finger's drain current, so its current is minus the finger's
            trace = [-fingers * value for value in measure.values_at(times, columns[column], ends)]
            traces.append((path, trace))
            samples += trace
            column += 1
        held[name] = samples
    with open(folder / "held.csv", "w") as table:
        table.write("time_s," + ",".join(f"{path}_ua" for path, _ in traces) + "\n")
        for index, when in enumerate(ends):
            table.write(f"{when:.9g}," + ",".join(f"{trace[index] * 1e6:.4f}" for _, trace in traces) + "\n")
    (folder / "bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")

    # each bit against cell c's held state in the middle of the p2 before it, p side less n side, which
    # the comparator reads through the copies (a bit is 1 when the p side sinks more)
    paths = [path for group, _ in MEMORY.values() for path in group]
    side_p, side_n = (columns[4 + paths.index(path)] for path in ("xint2.gcp", "xint2.gcn"))
    middles = [t - runner.PERIOD / 4 for t in starts[measure.FIRST_BIT:]]
    states = [-MEMORY["int2"][1] * (p - n) for p, n in zip(measure.values_at(times, side_p, middles),
                                                           measure.values_at(times, side_n, middles))]
    wrong = measure.decisions_against_state(bits[measure.FIRST_BIT:], states, DECISION_MARGIN_A)
    figure("decisions_against_state", len(wrong))
    if wrong:
        raise BenchError(f"{len(wrong)} decisions against cell c's held state, past {DECISION_MARGIN_A * 1e6:.3g} uA "
                         f"from zero, at bits {[measure.FIRST_BIT + k for k in wrong][:10]}")

    window = (starts[measure.FIRST_BIT], stop)
    pin = mean_between(times, columns[2], *window) - mean_between(times, columns[3], *window)

    if sine_fs == 0:
        # the dc error means nothing under a sine
        figure("error_pct", error)
    figure("bit_mean", mean)
    figure("input_fs", input_fs)
    figure("sine_fs", sine_fs)
    figure("trim_code", trim_code)
    figure("source_ohm", source_ohm)
    figure("comparator_shift_mv", comparator_shift * 1e3)
    figure("pin_diff_mv", pin * 1e3)
    figure("int1_peak_ua", max(held["int1"]) * 1e6)
    figure("int1_min_ua", min(held["int1"]) * 1e6)
    figure("int2_peak_ua", max(held["int2"]) * 1e6)
    figure("int2_min_ua", min(held["int2"]) * 1e6)
    print("bit stream: " + "".join(str(bit) for bit in bits))

    # the model at the same input, with the blocks characterised at this corner
    parameters = characterise.characterise(folder / "model")
    try:
        model = simulate.run(folder / "model" / "run", parameters, corner=runner.setting("CORNER", "unnamed"),
                             dc_a=input_fs * measure.FULL_SCALE_A, sine_a=sine_fs * measure.FULL_SCALE_A,
                             sine_hz=sine_hz, trim_code=trim_code, periods=periods, seed=MODEL_SEED)
    except simulate.ModelError as problem:
        raise BenchError(str(problem))
    model_mean = measure.triangular_mean(model.bits)
    figure("model_bit_mean", model_mean)
    if sine_fs == 0:
        figure("model_error_pct", measure.model_error_pct(model_mean, mean))
    figure("model_b_peak_ua", model.peak("b"))
    figure("model_c_peak_ua", model.peak("c"))
    print("model bit stream: " + "".join(str(bit) for bit in model.bits))


if __name__ == "__main__":
    runner.main(body)
