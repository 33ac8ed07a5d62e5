"""Input-referred noise estimate of the first integrator over 1 Hz to 2 kHz, from the .noise runs of noise.sp."""
import math
import os
import re
import struct
from pathlib import Path

import measure
import runner
from runner import BenchError, figure

CLOCK = 1.024e6
BAND = 2000.0

# parts of the held noise, by instance path in the schematic
PARTS = (
    ("memory", re.compile(r"^m\.xint1\.x[ab]\.xm[pn]$")),
    ("node", re.compile(r"^m\.xint1\.x(j|jc|f|fc)[pn]$|^m\.xint1\.xfdc?$")),
    ("input", re.compile(r"^m\.xint1\.x(in[pn]\.\w+|h[pn][pn])$")),
    ("dac", re.compile(r"^m\.xdac1\.\w+$")),
)
DEVICE = re.compile(r"^onoise\.(m\..+)\.msky130_fd_pr__\w+$")


def spectrum(path):
    frequencies, densities = runner.read_columns(path, 1)
    return frequencies, [value ** 2 for value in densities]


def named(path, names):
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise BenchError(f"{path}: {line!r} is not a number")
    for name in names:
        if name not in values:
            raise BenchError(f"{path} has no {name}")
    return values


def read_raw(path):
    """Vectors of a real binary ngspice raw file, by name."""
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing")
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in header if line.startswith("Flags:")).split(":")[1].split()
        first = header.index("Variables:") + 1
        names = [header[first + index].split("\t")[2] for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} has a garbled header")
    if "complex" in flags:
        raise BenchError(f"{path} holds complex vectors")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise BenchError(f"{path} holds {len(data)} bytes of values, {8 * count * points} expected")
    values = struct.unpack(f"<{count * points}d", data)
    return {name: list(values[index::count]) for index, name in enumerate(names)}


def held_parts(path):
    """Held variance of each part of the circuit, from the per-device spectra of the gate noise run."""
    vectors = read_raw(path)
    if "frequency" not in vectors:
        raise BenchError(f"{path} has no frequency vector")
    frequencies = vectors["frequency"]
    sums = {name: [0.0] * len(frequencies) for name, _ in PARTS}
    sums["rest"] = [0.0] * len(frequencies)
    found = {name: 0 for name, _ in PARTS}
    for name, densities in vectors.items():
        match = DEVICE.match(name)
        if match:
            part = next((key for key, pattern in PARTS if pattern.match(match.group(1))), "rest")
            found[part] = found.get(part, 0) + 1
        elif name.startswith("onoise_r") and "_" not in name[len("onoise_"):]:
            # resistors of the bench
            part = "rest"
        else:
            continue
        sums[part] = [total + value ** 2 for total, value in zip(sums[part], densities)]
    # an extracted first integrator renames its devices, while the schematic blocks around it keep
    # their names: the split is given only when the integrator's own parts are found
    if not (found["memory"] and found["node"] and found["input"]):
        return None
    return {part: measure.sampled_variance(frequencies, total, CLOCK) for part, total in sums.items()}


def line_share(levels, dac_band, quiet_band):
    """Part of the dac level's band noise that the bias lines bring: the dac's band noise less that of
    its copy on noiseless copies of pb and pc. The copy must sit on the lines' voltages; under
    mismatch the two copies are two draws and carry different currents, and their difference then
    measures the draws, so None is returned."""
    dac, quiet = levels["noise_dac_ua"], levels["noise_quiet_dac_ua"]
    if not 12e-6 < dac < 13e-6:
        raise BenchError(f"a dac level of {dac * 1e6:.4g} uA, not the 12.5 uA level at its bias")
    step = max(abs(levels["noise_quiet_pb_v"]), abs(levels["noise_quiet_pc_v"]))
    if step > 1e-4:
        raise BenchError(f"the quiet copy's lines sit {step * 1e3:.4g} mV from pb and pc: it is not at the same bias")
    if abs(quiet - dac) > 0.01 * dac:
        return None
    return math.sqrt(max(dac_band ** 2 - quiet_band ** 2, 0.0))


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    levels = named(folder / "noise_levels.txt", ("noise_dac_ua", "noise_quiet_dac_ua", "noise_quiet_pb_v",
                                                 "noise_quiet_pc_v", "noise_gate_ohm"))
    gate_ohm = levels["noise_gate_ohm"]
    if not 200 < gate_ohm < 20e3:
        raise BenchError(f"cell a shows {gate_ohm:.4g} ohm of gate voltage per input current, not a memory cell at its bias")
    try:
        input_band = measure.band_rms(*spectrum(folder / "noise_input.dat"))
        dac_band = measure.band_rms(*spectrum(folder / "noise_dac.dat"))
        quiet_band = measure.band_rms(*spectrum(folder / "noise_dac_quiet.dat"))
        trim_band = measure.band_rms(*spectrum(folder / "noise_trim.dat"))
        gate = spectrum(folder / "noise_gate.dat")
        held = measure.sampled_variance(*gate, CLOCK)
        sampled = measure.sampled_input_rms(held, gate_ohm, CLOCK, BAND)
        parts = held_parts(folder / "noise_devices.raw")
    except measure.MeasureError as problem:
        raise BenchError(str(problem))
    lines = line_share(levels, dac_band, quiet_band)
    total = math.sqrt(input_band ** 2 + dac_band ** 2 + trim_band ** 2 + sampled ** 2)

    figure("noise_input_band_na", input_band * 1e9, 4)
    figure("noise_dac_band_na", dac_band * 1e9, 4)
    if lines is None:
        print(f"noise_dac_line_na is not given: the dac level and its quiet copy carry {levels['noise_dac_ua'] * 1e6:.4g} "
              f"and {levels['noise_quiet_dac_ua'] * 1e6:.4g} uA, two mismatch draws")
    else:
        figure("noise_dac_line_na", lines * 1e9, 4)
    figure("noise_trim_band_na", trim_band * 1e9, 4)
    figure("noise_sampled_na", sampled * 1e9, 4)
    figure("gate_noise_uv", math.sqrt(held) * 1e6, 4)
    figure("gate_ohm", gate_ohm, 4)
    if parts is None:
        print("split of the held noise: the first integrator's netlist keeps no device names of the schematic, "
              "so only the total is given")
    else:
        if abs(sum(parts.values()) - held) > 0.01 * held:
            raise BenchError("the per-device spectra do not add up to the gate noise")
        share = {part: math.sqrt(value * BAND / CLOCK) / gate_ohm for part, value in parts.items()}
        figure("noise_memory_na", share["memory"] * 1e9, 4)
        figure("noise_node_na", share["node"] * 1e9, 4)
        figure("noise_input_na", math.hypot(input_band, share["input"]) * 1e9, 4)
        figure("noise_dac_na", math.hypot(dac_band, share["dac"]) * 1e9, 4)
        figure("noise_rest_na", math.hypot(trim_band, share["rest"]) * 1e9, 4)
    figure("noise_na", total * 1e9, 4)


if __name__ == "__main__":
    runner.main(body)
