"""Per-period gain of the first integrator, from the copy of cell b read in p1 at +1 and -1 uA."""
import os
from pathlib import Path

import measure
import runner
from runner import BenchError, figure

INPUT = 1e-6
FIRST, LAST = 4, 20
COPY = 8


def held_slope(times, into_p, into_n):
    """Drift of cell b per period, from the copy's differential current late in each p1."""
    copy = [n - p for p, n in zip(into_p, into_n)]
    periods = list(range(FIRST, LAST, 2))
    when = [10e-9 + k * runner.PERIOD + runner.PERIOD / 2 - 15e-9 for k in periods]
    try:
        held = [COPY * value for value in measure.values_at(times, copy, when)]
        return measure.drift_per_period(periods, held)
    except measure.MeasureError as problem:
        raise BenchError(str(problem))


def gain(plus, minus):
    """Change of cell b per period for each uA of input, and the drift at zero input, from the two slopes."""
    return -(plus - minus) / (2 * INPUT), (plus + minus) / 2


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plus = held_slope(*runner.read_columns(folder / "gain_plus.dat", 2))
    minus = held_slope(*runner.read_columns(folder / "gain_minus.dat", 2))
    b_gain, drift = gain(plus, minus)
    figure("b_step_plus_ua", plus * 1e6, 5)
    figure("b_step_minus_ua", minus * 1e6, 5)
    figure("b_drift_ua", drift * 1e6, 5)
    figure("b_gain", b_gain, 5)


if __name__ == "__main__":
    runner.main(body)
