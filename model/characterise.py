"""Parameters of the model from short block simulations at the corner of the run."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import runner  # noqa: E402
import settling_post  # noqa: E402
from runner import BenchError  # noqa: E402

PERIOD = runner.PERIOD
DRIVE1 = 7.5e-6
DRIVE2 = 5e-6
# the comparator's deck runs twice, on 19 stairs each: coarse steps of 250 na span +-2250 na, past the
# +-1100 na of the comparator_offset row, and fine steps of 15 na span +-135 na around the coarse
# flip, past half a coarse step either side. each deck of the characterisation draws its own
# mismatch, so the two passes share one deck, in which only parameters change
COARSE_STAIR = 250e-9
FINE_STAIR = 15e-9
STAIR_STEPS = 9
STAIR_PERIODS = 22
RECORD_PERIODS = 14
COPY_C = 1 / 3
REPLICA_FINGERS = 16
NOMINAL_COPY = 1 / 8


def drive(period, amplitude):
    """Input of the blocks deck during a period: +amplitude in 2 and 3, -amplitude in 7 to 10."""
    if period in (2, 3):
        return amplitude
    if 7 <= period <= 10:
        return -amplitude
    return 0.0


def blocks(folder):
    """Both integrators with the dac levels they see, from one transient. Also returns the sign in
    which cell c falls with its input."""
    folder.mkdir(parents=True, exist_ok=True)
    vectors = ["i(vcopyp)", "i(vcopyn)", "i(vrepbp)", "i(vrepbn)", "i(vreadp)", "i(vreadn)"]
    stop = RECORD_PERIODS * PERIOD + 10e-9
    deck = folder / "blocks.sp"
    deck.write_text(
        runner.deck_head("model characterisation: integrators")
        + f".param period={PERIOD:.10g} drive1={DRIVE1} drive2={DRIVE2}\n"
        + f".include {ROOT / 'benches' / 'model_blocks.sp'}\n"
        # the gain and offset benches' settings, which resolve 1 na on the held currents
        + ".options klu reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear\n"
        + ".control\n"
        + f"save {' '.join(vectors)}\n"
        + f"tran 2n {stop:.6g} 0 20n\n"
        + "set wr_singlescale\n"
        + f"wrdata blocks.dat {' '.join(vectors)}\n"
        + ".endc\n.end\n")
    runner.run_ngspice(deck, folder / "blocks.ngspice.log")
    times, *columns = runner.read_columns(folder / "blocks.dat", len(vectors))
    copy_p, copy_n, rep_p, rep_n, read_p, read_n = columns
    if times[-1] < stop * 0.999:
        raise BenchError(f"the blocks run ended at {times[-1]:.4g} s")

    def at(column, offset, periods):
        return measure.values_at(times, column, [10e-9 + k * PERIOD + offset for k in periods])

    reads = range(RECORD_PERIODS)
    end_p1 = PERIOD / 2 - 15e-9
    end_p2 = PERIOD - 15e-9

    # the dac is at +1 in even periods
    dac = [1 if k % 2 == 0 else -1 for k in reads]

    # first integrator: sources feed the copy sinks, probes take the replica drains; b falls with
    # the input, so the fit takes -b
    copy = [n - p for p, n in zip(at(copy_p, end_p1, reads), at(copy_n, end_p1, reads))]
    seen = [-value / NOMINAL_COPY for value in copy]
    replica = [-REPLICA_FINGERS * (p - n) for p, n in zip(at(rep_p, end_p1, reads), at(rep_n, end_p1, reads))]
    first = measure.integrator_fit(seen, [drive(k, DRIVE1) for k in reads], dac, range(1, RECORD_PERIODS - 1))
    # copy against cell b over the reads
    mean_b = sum(replica) / len(replica)
    mean_copy = sum(copy) / len(copy)
    spread = sum((b - mean_b) ** 2 for b in replica)
    if spread == 0:
        raise BenchError("cell b did not move in the blocks run")
    copy_ratio = sum((b - mean_b) * (c - mean_copy) for b, c in zip(replica, copy)) / spread

    # second integrator, its copy of cell c read in p2 and taken in the sense that falls with its
    # input, as the model's c does
    held_c = [(n - p) / COPY_C for p, n in zip(at(read_p, end_p2, reads), at(read_n, end_p2, reads))]
    inputs2 = [drive(k, DRIVE2) for k in reads]
    second = measure.integrator_fit([-value for value in held_c], inputs2, dac, range(1, RECORD_PERIODS - 2), lag=1)
    sign = 1 if second["gain"] > 0 else -1
    if sign < 0:
        second = measure.integrator_fit(held_c, inputs2, dac, range(1, RECORD_PERIODS - 2), lag=1)

    parameters = {
        "GAIN1": first["gain"] / (copy_ratio / NOMINAL_COPY),
        "LEAK1": first["leak"],
        "OFFSET": first["offset"],
        "COPY": copy_ratio,
        "GAIN2": second["gain"],
        "LEAK2": second["leak"],
        "DAC1": first["dac"],
        # the fit takes the dac against the input, and the second integrator adds it to its input
        "DAC2": -second["dac"],
    }
    return parameters, sign


def comparator(folder, center, stair):
    """Levels and decisions of the comparator alone on 19 stairs of stair around center."""
    folder.mkdir(parents=True, exist_ok=True)
    stop = STAIR_PERIODS * PERIOD + 10e-9
    deck = folder / "comparator.sp"
    deck.write_text(
        runner.deck_head("model characterisation: comparator")
        + f".param period={PERIOD:.10g} center={center:.10g} stair={stair:.10g}\n"
        + f".include {ROOT / 'benches' / 'model_comparator.sp'}\n"
        + ".options klu reltol=1e-4 abstol=1e-12\n"
        + ".control\n"
        + "save v(cmpd)\n"
        + f"tran 2n {stop:.6g} 0 20n\n"
        + "set wr_singlescale\n"
        + "wrdata comparator.dat v(cmpd)\n"
        + ".endc\n.end\n")
    runner.run_ngspice(deck, folder / "comparator.ngspice.log")
    times, decision = runner.read_columns(folder / "comparator.dat", 1)
    if times[-1] < stop * 0.999:
        raise BenchError(f"the comparator run ended at {times[-1]:.4g} s")
    # k - 2 - STAIR_STEPS stairs from the centre in period k, read in p1 of period k + 1
    stairs = range(2, 3 + 2 * STAIR_STEPS)
    levels = [center + (k - 2 - STAIR_STEPS) * stair for k in stairs]
    decisions = measure.bits_at(times, decision, [10e-9 + (k + 1) * PERIOD + PERIOD / 4 for k in stairs],
                                max(decision) / 2)
    return levels, decisions


def comparator_flip(folder):
    """Flip of the comparator: a coarse staircase around zero, then a fine one around its flip."""
    coarse = measure.flip_point(*comparator(folder / "coarse", 0.0, COARSE_STAIR))
    return measure.refined_flip(coarse, COARSE_STAIR, *comparator(folder / "fine", coarse, FINE_STAIR))


def bench_body(name):
    """A plain deck of benches/ without its title line, with its includes from the project."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    return "\n".join(line.replace(".include benches/", f".include {ROOT / 'benches'}/") for line in lines) + "\n"


def settling(folder):
    """Residual of a sample at the end of its window, from the settling bench's differential figure."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "settling.sp"
    deck.write_text(runner.deck_head("model characterisation: settling") + bench_body("settling.sp"))
    runner.run_ngspice(deck, folder / "settling.ngspice.log")
    result = settling_post.peak_settling(*settling_post.cell_currents(folder / "settling.dat"))
    return measure.settle_residual(result["settle"], result["window"]), result["settle"]


def noise(folder):
    """Input-referred noise over 1 Hz to 2 kHz, the estimate of the noise bench."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "noise.sp"
    deck.write_text(runner.deck_head("model characterisation: noise") + bench_body("noise.sp"))
    runner.run_ngspice(deck, folder / "noise.ngspice.log")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_post.py")], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    found = re.search(r"^noise_na = (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise BenchError(f"the noise post script failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return float(found.group(1)) * 1e-9


# printed figure of each parameter, and its scale
FIGURES = {
    "GAIN1": ("model_gain1", 1), "LEAK1": ("model_leak1", 1), "SETTLE1": ("model_settle1", 1),
    "COPY": ("model_copy", 1), "GAIN2": ("model_gain2", 1), "LEAK2": ("model_leak2", 1),
    "OFFSET": ("model_offset_na", 1e9), "NOISE": ("model_noise_na", 1e9), "DAC1": ("model_dac1_ua", 1e6),
    "DAC2": ("model_dac2_ua", 1e6), "CMP_OFFSET": ("model_comparator_offset_na", 1e9),
}


def characterise(folder):
    """Every parameter of the model at this run's corner, each printed as a figure."""
    folder = Path(folder)
    parameters, sign = blocks(folder / "blocks")
    # the staircase reads the comparator's input, and the model takes its offset at cell c in the
    # sense in which c falls with its input
    parameters["CMP_OFFSET"] = -sign * comparator_flip(folder / "comparator") / COPY_C
    parameters["SETTLE1"], settle = settling(folder / "settling")
    parameters["NOISE"] = noise(folder / "noise")
    for name, (printed, scale) in FIGURES.items():
        runner.figure(printed, parameters[name] * scale)
    runner.figure("model_settle_ns", settle * 1e9)
    return parameters


def parameters_from_log(text):
    """The parameters back from a characterisation's printed figures."""
    parameters = {}
    for name, (printed, scale) in FIGURES.items():
        found = re.findall(rf"^{printed} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the log holds {len(found)} lines of {printed}, not one")
        try:
            parameters[name] = float(found[0]) / scale
        except ValueError:
            raise BenchError(f"{printed} is {found[0]!r}, not a number")
    return parameters


if __name__ == "__main__":
    runner.main(lambda: characterise(runner.work_dir()))
