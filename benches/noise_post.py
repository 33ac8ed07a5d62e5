"""Input-referred noise estimate of the first integrator over 1 Hz to 2 kHz, from the .noise runs of noise.sp."""
import math
import os
from pathlib import Path

import measure
import runner
from runner import BenchError, figure


def spectrum(path):
    columns = runner.read_columns(path, 1)
    return columns[0], [value ** 2 for value in columns[1]]


def named(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise BenchError(f"{path}: {line!r} is not a number")
    for name in ("noise_gm_a", "noise_id_a", "noise_id_b"):
        if name not in values:
            raise BenchError(f"{path} has no {name}")
    return values


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        pin = measure.band_rms(*spectrum(folder / "noise_input.dat"))
        dac = measure.band_rms(*spectrum(folder / "noise_dac.dat"))
        values = named(folder / "noise_sampled.txt")
        gate = measure.band_rms(*spectrum(folder / "noise_gate.dat"), low=1.0, high=1e10)
        sampled = measure.sampled_input_rms(gate ** 2, values["noise_gm_a"])
    except measure.MeasureError as problem:
        raise BenchError(str(problem))
    # two input stages, uncorrelated, both in the differential input
    input_path = math.sqrt(2) * pin
    total = math.sqrt(input_path ** 2 + dac ** 2 + sampled ** 2)
    if not 30e-6 < values["noise_id_b"] < 90e-6:
        raise BenchError(f"cell b holds {values['noise_id_b'] * 1e6:.1f} uA, not its bias")
    figure("noise_input_stage_na", input_path * 1e9, 4)
    figure("noise_dac_na", dac * 1e9, 4)
    figure("noise_sampled_na", sampled * 1e9, 4)
    figure("gate_noise_uv", gate * 1e6, 4)
    figure("noise_na", total * 1e9, 4)


if __name__ == "__main__":
    runner.main(body)
