"""Smallest Vds - Vdsat of each device group of the first integrator at the peak state."""
import os
from pathlib import Path

import runner
from runner import BenchError, figure
from settling_post import peak_window

GROUPS = {"mem": 4, "cas": 4, "j": 8, "input": 4}


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pairs = sum(GROUPS.values())
    columns = runner.read_columns(folder / "headroom.dat", 2 + 2 * pairs)
    times, p1a, current = columns[0], columns[1], columns[2]
    _, end = peak_window(times, p1a)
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
    figure("peak_ua", current[index] * 1e6, 4)
    for group, value in margins.items():
        figure(f"margin_{group}_mv", value * 1e3, 4)


if __name__ == "__main__":
    runner.main(body)
