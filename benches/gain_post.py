"""Per-period gain of the first integrator, from the copy of cell b read in p1."""
import os
from pathlib import Path

import measure
import runner
from runner import BenchError, figure

INPUT = 1e-6
FIRST, LAST = 4, 20


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, into_p, into_n = runner.read_columns(folder / "gain.dat", 2)
    copy = [n - p for p, n in zip(into_p, into_n)]
    periods = list(range(FIRST, LAST, 2))
    when = [10e-9 + k * runner.PERIOD + runner.PERIOD / 2 - 15e-9 for k in periods]
    try:
        held = [8 * value for value in measure.values_at(times, copy, when)]
        slope = measure.drift_per_period(periods, held)
    except measure.MeasureError as problem:
        raise BenchError(str(problem))
    figure("b_step_ua", slope * 1e6, 5)
    figure("b_gain", -slope / INPUT, 5)


if __name__ == "__main__":
    runner.main(body)
