"""Offset drift of each mismatch sample between 27 C and a second temperature, from an offset_trim run."""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"_temp_(-?[\d.]+)_sample_(\d+)$")
TRIM_TEMPERATURE = 27.0


class DriftError(ValueError):
    pass


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DriftError(f"{line.strip()!r} is not a number")
    return values


def drift(offset_trim, offset_other, temperature):
    """Drift in nA/K from the offset at 27 C to the offset at another temperature."""
    if temperature == TRIM_TEMPERATURE:
        raise DriftError("the second temperature must differ from 27 C")
    return (offset_other - offset_trim) / (temperature - TRIM_TEMPERATURE)


def samples(folder):
    """(sample, temperature, offset at 27 C, offset at the temperature) of every sample folder of a run."""
    rows = []
    for path in sorted(Path(folder).iterdir()):
        match = SAMPLE.search(path.name)
        if not match:
            continue
        log = path / "command.log"
        if not log.is_file():
            raise DriftError(f"{log} is missing")
        values = figures(log.read_text(errors="replace"))
        for name in ("untrimmed_na", "untrimmed_27c_na"):
            if name not in values:
                raise DriftError(f"{log} has no {name}")
        rows.append((int(match.group(2)), float(match.group(1)), values["untrimmed_27c_na"], values["untrimmed_na"]))
    if not rows:
        raise DriftError(f"{folder} holds no sample folders")
    return sorted(rows)


def main(folder):
    rows = samples(folder)
    worst = None
    print("sample  offset at 27 C (nA)  offset at T (nA)  T (C)  drift (nA/K)")
    for sample, temperature, at_trim, at_other in rows:
        coefficient = drift(at_trim, at_other, temperature)
        print(f"{sample:6d}  {at_trim:19.2f}  {at_other:16.2f}  {temperature:5.0f}  {coefficient:12.3f}")
        if worst is None or abs(coefficient) > abs(worst):
            worst = coefficient
    print(f"drift_worst_na_per_k = {worst:.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: offset_drift.py RUN_FOLDER (the offset_trim folder of a signoff sim run)")
    try:
        main(sys.argv[1])
    except DriftError as problem:
        raise SystemExit(f"offset_drift: {problem}")
