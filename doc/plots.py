"""Datasheet plots: the model's spectrum at -6 dBFS, its dc transfer error over the input range, and
the settling of the extracted first integrator. Writes doc/img/*.png (generated, committed with this
script) from the model parameters and the settling run that make datasheet-plots leaves in build/doc."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import measure  # noqa: E402
import runner  # noqa: E402
import settling_post  # noqa: E402
import simulate  # noqa: E402

WORD_RATE = simulate.CLOCK_HZ / simulate.RATIO
SKIPPED_WORDS = 8
WORDS = 4096
DC_WORDS = 32
DC_POINTS = [step / 10 for step in range(-9, 10)]
FIGURE_SIZE = (6.0, 3.4)


def spectrum(parameters, work, image):
    run = simulate.run(work / "spectrum", parameters, corner="tt", sine_a=0.5 * simulate.FULL_SCALE,
                       sine_hz=500.0, periods=(SKIPPED_WORDS + WORDS) * simulate.RATIO + 1, seed=1)
    words = numpy.array(run.words[SKIPPED_WORDS:SKIPPED_WORDS + WORDS], dtype=float)
    sndr = measure.sndr_db(list(words), WORD_RATE, 500.0)
    window = numpy.hanning(WORDS + 1)[:WORDS]
    # a full-scale sine of 2^23 reads 0 dBFS after the window's coherent gain
    amplitude = numpy.abs(numpy.fft.rfft((words - words.mean()) * window)) / (window.sum() / 2) / 2 ** 23
    frequencies = numpy.arange(len(amplitude)) * WORD_RATE / WORDS
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.semilogx(frequencies[1:], 20 * numpy.log10(numpy.maximum(amplitude[1:], 1e-12)), linewidth=0.7)
    axis.set_xlim(1, WORD_RATE / 2)
    axis.set_ylim(-160, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"model at tt, -6 dBFS at 500 Hz, {WORDS} words, Hann: SNDR {sndr:.1f} dB", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=100)
    plt.close(figure)
    return sndr


def dc_transfer(parameters, work, image):
    errors = []
    for level in DC_POINTS:
        run = simulate.run(work / "dc", parameters, corner="tt", dc_a=level * simulate.FULL_SCALE,
                           periods=(3 + DC_WORDS) * simulate.RATIO + 1, seed=1)
        words = run.words[3:3 + DC_WORDS]
        mean = sum(words) / len(words) / 2 ** 23
        errors.append(100 * (mean * measure.DAC_LEVEL_A - level * simulate.FULL_SCALE) / simulate.FULL_SCALE)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(DC_POINTS, errors, marker="o", markersize=3)
    axis.set_xlabel("dc input (FS)")
    axis.set_ylabel("signed error (% FS)")
    axis.set_title(f"model at tt, mean of {DC_WORDS} decimated words x 12.5 uA less the input", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=100)
    plt.close(figure)
    return errors


def settling(folder, image):
    times, p1a, side_p, side_n = settling_post.cell_currents(folder / "settling.dat")
    start, end = settling_post.peak_window(times, p1a)
    difference = [(p - n) * 1e6 for p, n in zip(side_p, side_n)]
    before = max(index for index, when in enumerate(times) if when <= start)
    final = difference[max(index for index, when in enumerate(times) if when <= end)]
    band = 1e-3 * abs(final - difference[before])
    shown = [(when, value) for when, value in zip(times, difference) if start - 50e-9 <= when <= end + 50e-9]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot([(when - start) * 1e9 for when, _ in shown], [value for _, value in shown], linewidth=0.8)
    for bound in (final - band, final + band):
        axis.axhline(bound, color="grey", linewidth=0.5, linestyle="--")
    axis.set_ylim(final - 20 * band, final + 20 * band)
    axis.set_xlabel("time from the sampling window's start (ns)")
    axis.set_ylabel("cell a differential memory current (uA)")
    axis.set_title("extracted first integrator at tt, 27 C, step to the peak state, 0.1 % band", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=100)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py PARAMETERS_LOG SETTLING_RUN_FOLDER")
    log, settling_folder = Path(sys.argv[1]), Path(sys.argv[2])
    for path in (log, settling_folder / "settling.dat"):
        if not path.is_file():
            raise SystemExit(f"plots: {path} is missing; run make datasheet-plots")
    try:
        parameters = characterise.parameters_from_log(log.read_text())
        work = ROOT / "build" / "doc" / "model"
        sndr = spectrum(parameters, work, ROOT / "doc" / "img" / "model_spectrum.png")
        errors = dc_transfer(parameters, work, ROOT / "doc" / "img" / "model_dc_error.png")
        settling(settling_folder, ROOT / "doc" / "img" / "settling.png")
    except (runner.BenchError, measure.MeasureError, simulate.ModelError) as problem:
        raise SystemExit(f"plots: {problem}")
    print(f"plots: model sndr {sndr:.2f} dB, dc error {min(errors):.3f} to {max(errors):.3f} % FS")


if __name__ == "__main__":
    main()
