"""Netlist for simulation from Magic's extraction of a drawn cell, with its parallel fingers merged.

Magic writes every gate stripe as a device of its own, which makes the extracted first integrator
and trim DAC four times slower to simulate than their schematics. Fingers that share all four nets,
the model, the finger width and the length become one device of that width with m and mult set to
their count, so the model bin stays that of one finger and the mismatch draw scales with the total
area. Its junction areas and perimeters are the mean of the fingers', so their sums are kept. Wiring
capacitors and every other line are kept as they are.
"""
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$")
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def parameters(text, line):
    values = {}
    for item in text.split():
        name, _, value = item.partition("=")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MergeError(f"unreadable parameter {item!r} in {line!r}")
    missing = [name for name in SIZES if name not in values]
    if missing:
        raise MergeError(f"no {', '.join(missing)} in {line!r}")
    if set(values) - set(SIZES):
        raise MergeError(f"parameters {sorted(set(values) - set(SIZES))} in {line!r} are not merged")
    return values


def merge_cell(lines):
    """Body lines of one subcircuit with its parallel fingers merged, and the device counts before and after."""
    groups = {}
    kept = []
    for line in lines:
        if line.startswith("+"):
            raise MergeError(f"continuation line {line!r}: the extraction writes one device a line")
        match = DEVICE.match(line)
        if not match:
            if re.search(r"\bsky130_fd_pr__[np]fet_", line):
                raise MergeError(f"unreadable transistor {line!r}")
            kept.append(line)
            continue
        drain, gate, source, body, model, text = match.groups()
        values = parameters(text, line)
        # source and drain of one finger are interchangeable, so a flipped finger takes its
        # junctions along to the other end
        ends = tuple(sorted((drain, source)))
        if ends != (drain, source):
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (ends, gate, body, model, values["w"], values["l"])
        groups.setdefault(key, []).append(values)
    devices = []
    for index, (key, fingers) in enumerate(groups.items()):
        (drain, source), gate, body, model, width, length = key
        count = len(fingers)
        mean = {name: sum(finger[name] for finger in fingers) / count for name in ("ad", "as", "pd", "ps")}
        devices.append(
            f"Xf{index} {drain} {gate} {source} {body} {model} w={width:.6g} l={length:.6g} "
            f"ad={mean['ad']:.6g} as={mean['as']:.6g} pd={mean['pd']:.6g} ps={mean['ps']:.6g} m={count} mult={count}")
    return devices + kept, sum(len(fingers) for fingers in groups.values()), len(devices)


def merge(text, cell):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise MergeError(f"{len(starts)} subcircuits named {cell}")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise MergeError(f"subcircuit {cell} has no .ends")
    body, before, after = merge_cell(lines[start + 1:end])
    if before == 0:
        raise MergeError(f"subcircuit {cell} holds no transistor")
    merged = lines[:start + 1] + body + lines[end:]
    return "\n".join(merged) + "\n", before, after


def main(arguments):
    if len(arguments) != 3:
        print("usage: merge_fingers.py CELL EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    cell, source, target = arguments
    try:
        text, before, after = merge(Path(source).read_text(), cell)
    except (OSError, MergeError) as problem:
        print(f"merge_fingers: {problem}", file=sys.stderr)
        return 1
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* {cell}, Magic's extraction with parallel fingers merged by layout/merge_fingers.py\n" + text)
    print(f"merge_fingers: {cell}, {before} fingers into {after} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
