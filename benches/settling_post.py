"""Settling time of cell a of the first integrator at the peak state, read from a replica of one memory finger."""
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


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, p1a, replica = runner.read_columns(folder / "settling.dat", 2)
    # the probe source takes the finger's drain current, so its current is minus the finger's
    current = [-FINGERS * value for value in replica]
    start, end = peak_window(times, p1a)
    try:
        settle = measure.settle_time(times, current, start, end)
        over, ring = measure.overshoot(times, current, start, end)
    except measure.MeasureError as problem:
        raise BenchError(f"settling: {problem}")
    index = max(i for i, when in enumerate(times) if when <= end)
    if not 75e-6 < current[index] < 100e-6:
        raise BenchError(f"cell a holds {current[index] * 1e6:.1f} uA, not the peak state")
    figure("settle_ns", settle * 1e9, 4)
    figure("peak_ua", current[index] * 1e6, 4)
    figure("overshoot_pct", over * 100, 4)
    figure("ring_pct", ring * 100, 4)


if __name__ == "__main__":
    runner.main(body)
