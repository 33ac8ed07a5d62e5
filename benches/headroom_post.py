"""Smallest Vds - Vdsat of each device group at the first integrator's peak state."""
import os
from pathlib import Path

import runner
from runner import BenchError, figure
from settling_post import peak_window

# groups in the deck's order; the int2 groups and the copy cascodes' drains follow the second
# integrator's state, which the step bench does not set to its peak
GROUPS = {
    "mem": 4, "cascode": 4, "sense": 8, "copy": 4, "node_source": 2, "node_cascode": 2, "feedforward": 6,
    "regulator_tail": 4, "regulator_pair": 8, "regulator_load": 8, "common_gate": 2, "pin_bias": 2,
    "pin_tail": 2, "pin_pair": 4, "pin_load": 4, "int2_regulator_tail": 4, "int2_regulator_pair": 8,
}


def group_margins(columns, index, groups=GROUPS):
    """Smallest |vds| - |vdsat| of each group at one time index, from vds and vdsat column pairs after time, p1a and id."""
    expected = 3 + 2 * sum(groups.values())
    if len(columns) != expected:
        raise BenchError(f"{len(columns)} columns, {expected} expected for the device groups")
    margins = {}
    column = 3
    for group, count in groups.items():
        values = []
        for _ in range(count):
            vds, vdsat = columns[column][index], columns[column + 1][index]
            values.append(abs(vds) - abs(vdsat))
            column += 2
        margins[group] = min(values)
    return margins


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pairs = sum(GROUPS.values())
    columns = runner.read_columns(folder / "headroom.dat", 2 + 2 * pairs)
    times, p1a, current = columns[0], columns[1], columns[2]
    _, end = peak_window(times, p1a)
    index = max(i for i, when in enumerate(times) if when <= end)
    if not 75e-6 < current[index] < 100e-6:
        raise BenchError(f"cell a holds {current[index] * 1e6:.1f} uA, not the peak state")
    figure("peak_ua", current[index] * 1e6, 4)
    for group, value in group_margins(columns, index).items():
        figure(f"margin_{group}_mv", value * 1e3, 4)


if __name__ == "__main__":
    runner.main(body)
