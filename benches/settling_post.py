"""Settling time of cell a of the first integrator at the peak state, and the headroom there."""
import os
from pathlib import Path

import measure
import runner
from runner import BenchError, figure

GROUPS = {"mem": 4, "cas": 4, "j": 8, "input": 4}
PEAK_PERIOD = 2


def edges(times, values, threshold, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] > threshold, values[index] > threshold
        if rising and after and not before or not rising and before and not after:
            found.append(times[index])
    return found


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pairs = sum(GROUPS.values())
    columns = runner.read_columns(folder / "settling.dat", 2 + 2 * pairs)
    times, p1a, current = columns[0], columns[1], columns[2]
    high = max(p1a)
    rises = edges(times, p1a, high / 2, True)
    falls = edges(times, p1a, high / 2, False)
    if len(rises) <= PEAK_PERIOD:
        raise BenchError(f"only {len(rises)} p1a pulses in the run")
    start = rises[PEAK_PERIOD]
    later = [when for when in falls if when > start]
    if not later:
        raise BenchError("p1a does not fall after the peak sample")
    end = later[0] - 1e-9
    try:
        settle = measure.settle_time(times, current, start, end)
    except measure.MeasureError as problem:
        raise BenchError(f"settling: {problem}")
    index = max(i for i, when in enumerate(times) if when <= end)
    if not 75e-6 < current[index] < 100e-6:
        raise BenchError(f"cell a holds {current[index] * 1e6:.1f} uA, not the peak state")

    margins = {}
    column = 3
    for group, count in GROUPS.items():
        values = []
        for _ in range(count):
            vds, vdsat = columns[column][index], columns[column + 1][index]
            values.append(abs(vds) - abs(vdsat))
            column += 2
        margins[group] = min(values)

    figure("settle_ns", settle * 1e9, 4)
    figure("peak_ua", current[index] * 1e6, 4)
    for group, value in margins.items():
        figure(f"margin_{group}_mv", value * 1e3, 4)


if __name__ == "__main__":
    runner.main(body)
