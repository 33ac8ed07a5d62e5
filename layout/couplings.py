"""Wiring capacitance between nets of an extracted cell, from the C elements of Magic's netlist."""
import sys
from pathlib import Path


class CouplingError(ValueError):
    pass


def body(text, cell):
    """The .subckt line of the cell and its element lines, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise CouplingError(f"{len(starts)} subcircuits named {cell}")
    return lines[starts[0]], lines[starts[0] + 1:]


def capacitors(text, cell):
    """{(net, net): farads} of the cell's two-terminal C elements, the pair sorted."""
    found = {}
    for line in body(text, cell)[1]:
        if line.lower().startswith(".ends"):
            return found
        if not line[:1] in ("C", "c"):
            continue
        parts = line.split()
        if len(parts) != 4:
            raise CouplingError(f"unreadable capacitor {line!r}")
        try:
            value = float(parts[3])
        except ValueError:
            raise CouplingError(f"unreadable value in {line!r}")
        pair = tuple(sorted(parts[1:3]))
        found[pair] = found.get(pair, 0.0) + value
    raise CouplingError(f"subcircuit {cell} has no .ends")


def floating(text, cell):
    """Nets that only wiring capacitors reach: metal that joins no device and no port."""
    header, lines = body(text, cell)
    reached = set(header.split()[2:])
    for line in lines:
        if line.lower().startswith(".ends"):
            break
        if line[:1] in ("X", "x"):
            nodes = [part for part in line.split()[1:] if "=" not in part]
            if len(nodes) < 2:
                raise CouplingError(f"unreadable device {line!r}")
            reached.update(nodes[:-1])
    return sorted({net for pair in capacitors(text, cell) for net in pair} - reached)


def coupling(found, first, second):
    return found.get(tuple(sorted((first, second))), 0.0)


def total(found, net):
    if not any(net in pair for pair in found):
        raise CouplingError(f"no wiring capacitance on {net}")
    return sum(value for pair, value in found.items() if net in pair)


def main(arguments):
    if len(arguments) < 3:
        print("usage: couplings.py EXTRACTED.spice CELL NET:NET ... | NET ... | --floating", file=sys.stderr)
        return 2
    path, cell, *asks = arguments
    try:
        text = Path(path).read_text()
        found = capacitors(text, cell)
        if "--floating" in asks:
            nets = floating(text, cell)
            print(f"nets that reach no device or port: {', '.join(nets) if nets else 'none'}")
            if nets:
                return 1
        for ask in (ask for ask in asks if ask != "--floating"):
            if ":" in ask:
                first, second = ask.split(":", 1)
                print(f"{first} to {second}: {coupling(found, first, second) * 1e15:.2f} fF")
            else:
                print(f"{ask}, all wiring: {total(found, ask) * 1e15:.1f} fF")
    except (OSError, CouplingError) as problem:
        print(f"couplings: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
