"""Whole-modulator DC transfer at one input level, from a supply ramp."""
import os

import measure
import runner
from runner import BenchError, figure

PERIODS = 160
RAMP = 500e-9
CLOCK_DELAY = 10e-9
MEMORY = {
    "int1": ["xint1.xa.xmp", "xint1.xa.xmn", "xint1.xb.xmp", "xint1.xb.xmn"],
    "int2": ["xint2.xc.xmp", "xint2.xc.xmn", "xint2.xd.xmp", "xint2.xd.xmn"],
}


def device_current(path):
    return f"@m.xmod.{path}.msky130_fd_pr__nfet_01v8[id]"


def build_deck(folder, input_fs, trim_code, periods, source_ohm):
    vectors = ["v(dout)", "v(inp)", "v(inn)"]
    for paths in MEMORY.values():
        vectors += [device_current(path) for path in paths]
    stop = periods * runner.PERIOD + CLOCK_DELAY
    # reltol 2e-4 with trtol 15 runs 1.7 times faster than 1e-4 with 7; over 160 periods at +0.5 FS
    # the two gave error_pct of 0.12 and 0.06 % FS, inside the 0.18 % FS that the start state alone moves
    deck = runner.deck_head("modulator dc transfer")
    deck += (
        f".param input_fs={input_fs} trim_code={trim_code} ramp={RAMP} source_ohm={source_ohm}\n"
        f".include {runner.ROOT / 'benches' / 'modulator_bench.sp'}\n"
        ".options reltol=2e-4 abstol=1e-11 vntol=1e-7 trtol=15\n"
        ".control\n"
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
    trim_code = number("TRIM_CODE", "0", whole=True)
    periods = number("PERIODS", str(PERIODS), whole=True)
    source_ohm = number("SOURCE_OHM", "1e6")
    if not -16 <= trim_code <= 15:
        raise BenchError(f"trim code {trim_code} is outside -16 to 15")
    if periods < 1 or source_ohm <= 0:
        raise BenchError("periods and source_ohm must be positive")
    folder = runner.work_dir()
    deck, count = build_deck(folder, input_fs, trim_code, periods, source_ohm)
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
    column = 4
    for name, paths in MEMORY.items():
        samples = []
        for _ in paths:
            samples += measure.values_at(times, columns[column], ends)
            column += 1
        held[name] = samples

    window = (starts[measure.FIRST_BIT], stop)
    pin = mean_between(times, columns[2], *window) - mean_between(times, columns[3], *window)

    figure("error_pct", error)
    figure("bit_mean", mean)
    figure("input_fs", input_fs)
    figure("trim_code", trim_code)
    figure("source_ohm", source_ohm)
    figure("pin_diff_mv", pin * 1e3)
    figure("int1_peak_ua", max(held["int1"]) * 1e6)
    figure("int1_min_ua", min(held["int1"]) * 1e6)
    figure("int2_peak_ua", max(held["int2"]) * 1e6)
    figure("int2_min_ua", min(held["int2"]) * 1e6)
    print("bit stream: " + "".join(str(bit) for bit in bits))


if __name__ == "__main__":
    runner.main(body)
