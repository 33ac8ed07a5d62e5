"""Settling time of cell a of the first integrator at the peak state, read differentially from
replicas of one memory finger on each of its gates."""
import os
from pathlib import Path

import measure
import runner
from runner import BenchError, figure

PEAK_PERIOD = 2
FINGERS = 16


def edges(times, values, threshold, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] > threshold, values[index] > threshold
        if rising and after and not before or not rising and before and not after:
            found.append(times[index])
    return found


def peak_window(times, p1a):
    """Sampling window of cell a in the third period, from p1a rising to 1 ns before it falls."""
    high = max(p1a)
    rises = edges(times, p1a, high / 2, True)
    falls = edges(times, p1a, high / 2, False)
    if len(rises) <= PEAK_PERIOD:
        raise BenchError(f"only {len(rises)} p1a pulses in the run")
    start = rises[PEAK_PERIOD]
    later = [when for when in falls if when > start]
    if not later:
        raise BenchError("p1a does not fall after the peak sample")
    return start, later[0] - 1e-9


def cell_currents(path):
    """Times, p1a and the currents of cell a's two sides, scaled from one finger to the cell."""
    times, p1a, replica_p, replica_n = runner.read_columns(path, 3)
    # each probe source takes its finger's drain current, so its current is minus the finger's
    side_p = [-FINGERS * value for value in replica_p]
    side_n = [-FINGERS * value for value in replica_n]
    return times, p1a, side_p, side_n


def peak_settling(times, p1a, side_p, side_n):
    """Settling of the difference and of each side over the peak sample, with its checks."""
    start, end = peak_window(times, p1a)
    difference = [p - n for p, n in zip(side_p, side_n)]
    index = max(i for i, when in enumerate(times) if when <= end)
    if not 75e-6 < side_p[index] < 100e-6:
        raise BenchError(f"side p of cell a holds {side_p[index] * 1e6:.1f} uA, not the peak state")
    if not 50e-6 < difference[index] < 100e-6:
        raise BenchError(f"cell a holds {difference[index] * 1e6:.1f} uA differentially, not the peak state")
    try:
        result = {
            "settle": measure.settle_time(times, difference, start, end),
            "settle_p": measure.settle_time(times, side_p, start, end),
            "settle_n": measure.settle_time(times, side_n, start, end),
        }
        result["overshoot"], result["ring"] = measure.overshoot(times, difference, start, end)
    except measure.MeasureError as problem:
        raise BenchError(f"settling: {problem}")
    result["peak_p"], result["peak_difference"] = side_p[index], difference[index]
    result["window"] = end - start
    return result


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    result = peak_settling(*cell_currents(folder / "settling.dat"))
    figure("settle_ns", result["settle"] * 1e9, 4)
    figure("settle_p_ns", result["settle_p"] * 1e9, 4)
    figure("settle_n_ns", result["settle_n"] * 1e9, 4)
    figure("peak_ua", result["peak_p"] * 1e6, 4)
    figure("peak_difference_ua", result["peak_difference"] * 1e6, 4)
    figure("overshoot_pct", result["overshoot"] * 100, 4)
    figure("ring_pct", result["ring"] * 100, 4)


if __name__ == "__main__":
    runner.main(body)
