"""Phase margin of each loop opened by stability.sp, and the worst of them."""
import os
from pathlib import Path

import measure
import runner
from runner import BenchError, figure

LOOPS = ["input_p", "input_n", "int1_hold", "int1_sample", "int2_hold", "int2_sample"]


def margin(folder, loop):
    voltage = runner.read_columns(folder / f"loop_{loop}_v.dat", 4)
    current = runner.read_columns(folder / f"loop_{loop}_i.dat", 2)
    if voltage[0] != current[0]:
        raise BenchError(f"the two injections of loop {loop} were run at different frequencies")
    gains = []
    for index in range(len(voltage[0])):
        driver = complex(voltage[1][index], voltage[2][index])
        load = complex(voltage[3][index], voltage[4][index])
        into_driver = complex(current[1][index], current[2][index])
        gains.append(measure.loop_gain(*measure.injection_ratios(driver, load, into_driver)))
    try:
        return measure.phase_margin(voltage[0], gains)
    except measure.MeasureError as problem:
        raise BenchError(f"loop {loop}: {problem}")


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = {loop: margin(folder, loop) for loop in LOOPS}
    for loop, value in margins.items():
        figure(f"pm_{loop}_deg", value, 4)
    figure("phase_margin_deg", min(margins.values()), 4)


if __name__ == "__main__":
    runner.main(body)
