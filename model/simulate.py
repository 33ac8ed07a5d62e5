"""Compile and run the model of the modulator with the sinc3 decimator in Icarus."""
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "elvasi_modulator.sv", ROOT / "rtl" / "sinc3_decimator.sv",
           ROOT / "tb" / "modulator_tb.sv"]
CLOCK_HZ = 1.024e6
RATIO = 256
FULL_SCALE = 10e-6

# model parameters, ideal values
IDEAL = {
    "GAIN1": 2.0, "LEAK1": 0.0, "SETTLE1": 0.0, "OFFSET": 0.0, "NOISE": 0.0,
    "DAC1": 12.5e-6, "DAC2": 6.25e-6, "COPY": 0.125, "GAIN2": 1.0, "LEAK2": 0.0,
    "CMP_OFFSET": 0.0, "TRIM_STEP": 25e-9, "RANGE1": 110e-6, "RANGE2": 40e-6,
}


class ModelError(RuntimeError):
    pass


@dataclass
class Result:
    bits: list
    words: list
    parameters: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)
    log: str = ""

    def peak(self, cell):
        """Largest magnitude of a cell's state over the run, b or c, in uA."""
        return max(-self.states[f"{cell}_low_ua"], self.states[f"{cell}_high_ua"])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH; the model runs in Icarus Verilog")
    return path


def run(folder, parameters=None, corner="ideal", dc_a=0.0, sine_a=0.0, sine_hz=500.0, trim_code=0,
        periods=160, seed=1, sources=None):
    """One run of the model; returns its bits, decimated words, printed parameters and state extremes."""
    values = dict(IDEAL)
    for name, value in (parameters or {}).items():
        if name not in IDEAL:
            raise ModelError(f"the model has no parameter {name}")
        values[name] = float(value)
    if not -16 <= int(trim_code) <= 15 or int(trim_code) != trim_code:
        raise ModelError(f"trim code {trim_code} is outside -16 to 15")
    if periods < 1:
        raise ModelError("the run needs at least one period")
    if not re.fullmatch(r"[A-Za-z0-9_.+-]+", corner):
        raise ModelError(f"corner name {corner!r} is not a plain word")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = {name: f"{value:.10g}" for name, value in values.items()}
    settings.update(CORNER=f'"{corner}"', DC_A=f"{dc_a:.10g}", SINE_A=f"{sine_a:.10g}",
                    SINE_HZ=f"{sine_hz:.10g}", TRIM_CODE=str(int(trim_code)), PERIODS=str(int(periods)),
                    SEED=str(int(seed)))
    image = folder / "model.vvp"
    command = [tool("iverilog"), "-g2012", "-s", "modulator_tb", "-o", str(image)]
    command += [f"-Pmodulator_tb.{name}={value}" for name, value in settings.items()]
    command += [str(path) for path in (sources or SOURCES)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()[:500]}")
    bits_path, words_path = folder / "model_bits.txt", folder / "model_words.txt"
    for path in (bits_path, words_path):
        path.unlink(missing_ok=True)
    done = subprocess.run([tool("vvp"), "-n", image.name, f"+bits={bits_path.name}", f"+words={words_path.name}"],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0 or "$finish called" not in log or re.search(r"(?i)\b(error|fatal)\b", log):
        raise ModelError(f"the model run failed: {log.strip()[-500:]}")
    bits_text = bits_path.read_text().strip() if bits_path.is_file() else ""
    if len(bits_text) != periods or set(bits_text) - {"0", "1"}:
        raise ModelError(f"the model wrote {len(bits_text)} bits, not {periods} of 0 and 1")
    words = []
    for number, line in enumerate(words_path.read_text().splitlines(), 1):
        try:
            words.append(int(line))
        except ValueError:
            raise ModelError(f"{words_path} line {number} is not a word: {line!r}")
    printed = dict(re.findall(r"^model parameter (\w+) = (\S+)$", log, re.M))
    states = {name: float(value) for name, value in re.findall(r"^model state (\w+) = (\S+)$", log, re.M)}
    if len(states) != 4 or len(printed) != len(IDEAL) + 2:
        raise ModelError("the model's log lacks its parameters or its states")
    return Result([int(bit) for bit in bits_text], words, printed, states, log)
