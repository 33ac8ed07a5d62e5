"""Held memory currents of both integrators and the running bit mean of one transfer run, as a PNG."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FULL_SCALE_BITS = 0.8


def load(folder):
    held = folder / "held.csv"
    bits = folder / "bits.txt"
    for path in (held, bits):
        if not path.is_file():
            raise SystemExit(f"plot_sim: {path} is missing; did the transfer run finish?")
    with open(held) as table:
        rows = list(csv.reader(table))
    names = rows[0][1:]
    try:
        values = [[float(field) for field in row] for row in rows[1:]]
        stream = [int(bit) for bit in bits.read_text().strip()]
    except ValueError as problem:
        raise SystemExit(f"plot_sim: {folder} holds a garbled record ({problem})")
    if not values or not stream:
        raise SystemExit(f"plot_sim: {folder} holds no record")
    return names, values, stream


def main(folder, input_fs, output):
    names, values, stream = load(Path(folder))
    times = [row[0] * 1e6 for row in values]
    figure, (first, second, third) = plt.subplots(3, 1, figsize=(7, 7), sharex=False)
    for index, name in enumerate(names):
        axis = first if name.startswith("xint1") else second
        axis.plot(times, [row[index + 1] for row in values], ".", markersize=2, label=name.replace("_ua", ""))
    first.set_ylabel("integrator1 (uA)")
    second.set_ylabel("integrator2 (uA)")
    for axis in (first, second):
        axis.legend(fontsize=7, ncol=4, loc="upper right")
        axis.set_xlabel("time (us), held at the end of each half period")
    running, total = [], 0
    for count, bit in enumerate(stream, 1):
        total += 2 * bit - 1
        running.append(total / count)
    third.plot(range(1, len(stream) + 1), running, label="running mean of d")
    third.axhline(FULL_SCALE_BITS * input_fs, color="k", linestyle="--", label=f"ideal {FULL_SCALE_BITS * input_fs:g}")
    third.set_xlabel("period")
    third.set_ylabel("bit mean")
    third.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_sim.py RUN_FOLDER INPUT_FS OUTPUT_PNG")
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])
