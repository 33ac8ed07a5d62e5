"""The model against a recorded transistor run of the whole modulator under a sine: bit mean,
integrator extremes, decimated words and the shaped noise of the bit streams by octave."""
import csv
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import characterise  # noqa: E402
import measure  # noqa: E402
import sinc3_reference  # noqa: E402
import simulate  # noqa: E402

FIRST = measure.FIRST_BIT
OCTAVES = [(2e3 * 2 ** k, 4e3 * 2 ** k) for k in range(8)]


def extremes(held):
    """Largest differential state of each integrator from the held memory currents, in uA."""
    with open(held) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"compare: {held} holds no rows")
    try:
        b = [float(row["xint1.gbp_ua"]) - float(row["xint1.gbn_ua"]) for row in rows]
        c = [float(row["xint2.gcp_ua"]) - float(row["xint2.gcn_ua"]) for row in rows]
    except (KeyError, ValueError) as problem:
        raise SystemExit(f"compare: {held} is garbled ({problem})")
    return max(abs(value) for value in b), max(abs(value) for value in c)


def octave_power(bits):
    """Power of the +-1 stream after the first bits in octaves from 2 kHz up, dB, Hann window."""
    stream = numpy.array([2 * bit - 1 for bit in bits[FIRST:]], dtype=float)
    window = numpy.hanning(len(stream) + 1)[:len(stream)]
    power = numpy.abs(numpy.fft.rfft(stream * window)) ** 2 / (window ** 2).sum() / len(stream)
    frequencies = numpy.arange(len(power)) * simulate.CLOCK_HZ / len(stream)
    return [10 * math.log10(power[(frequencies > low) & (frequencies <= high)].sum()) for low, high in OCTAVES]


def main():
    if len(sys.argv) != 6:
        raise SystemExit("usage: compare_recorded.py RUN_FOLDER PARAMETERS_LOG SINE_FS SINE_HZ WORK_FOLDER")
    folder, log = Path(sys.argv[1]), Path(sys.argv[2])
    sine_fs, sine_hz = float(sys.argv[3]), float(sys.argv[4])
    for path in (folder / "bits.txt", folder / "held.csv", log):
        if not path.is_file():
            raise SystemExit(f"compare: {path} is missing")
    recorded = [int(bit) for bit in (folder / "bits.txt").read_text().strip()]
    if set(recorded) - {0, 1} or len(recorded) < 4 * simulate.RATIO:
        raise SystemExit("compare: the recorded bit stream is garbled or shorter than four words")
    parameters = characterise.parameters_from_log(log.read_text())
    model = simulate.run(Path(sys.argv[5]), parameters, corner="tt", sine_a=sine_fs * simulate.FULL_SCALE,
                         sine_hz=sine_hz, periods=len(recorded), seed=1)
    # ngspice's devices are silent in a transient, so the recorded run is set beside a silent model too
    silent = simulate.run(Path(sys.argv[5]) / "silent", dict(parameters, NOISE=0.0), corner="tt",
                          sine_a=sine_fs * simulate.FULL_SCALE, sine_hz=sine_hz, periods=len(recorded), seed=1)

    print(f"periods = {len(recorded)}")
    print(f"bit mean after bit {FIRST}: transistors {sum(recorded[FIRST:]) / len(recorded[FIRST:]) * 2 - 1:.4f}, "
          f"model {sum(model.bits[FIRST:]) / len(model.bits[FIRST:]) * 2 - 1:.4f}")
    b_peak, c_peak = extremes(folder / "held.csv")
    print(f"largest first integrator state (differential): transistors {b_peak:.1f} uA, "
          f"model {model.peak('b'):.1f} uA")
    print(f"largest second integrator state (differential): transistors {c_peak:.1f} uA, "
          f"model {model.peak('c'):.1f} uA")
    ours = sinc3_reference.words(recorded)
    theirs = sinc3_reference.words(model.bits)
    for index, (one, other) in enumerate(zip(ours, theirs)):
        note = " (filter fill)" if index < 3 else ""
        print(f"word {index}: transistors {one / 2 ** 23 * 100:+.3f} %, model {other / 2 ** 23 * 100:+.3f} %, "
              f"difference {(other - one) / 2 ** 23 * 100:+.3f} % of the +-1 range{note}")
    for (low, high), one, other, quiet in zip(OCTAVES, octave_power(recorded), octave_power(model.bits),
                                              octave_power(silent.bits)):
        print(f"octave {low / 1e3:g} to {high / 1e3:g} kHz: transistors {one:.1f} dB, model {other:.1f} dB, "
              f"model without noise {quiet:.1f} dB")


if __name__ == "__main__":
    main()
