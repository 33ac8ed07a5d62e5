"""Datasheet plots: the model's spectrum at -6 dBFS, its dc transfer error over the input range, the
settling of the extracted first integrator, and the decimator's response. Writes doc/img/*.png
(generated, committed with this script) from the model parameters and the settling run that make
datasheet-plots leaves in build/doc. `plots.py response` writes the response alone, and `plots.py
sndr LOG...` prints the model's SNDR after the decimator and in a flat band for each parameter log."""
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import characterise  # noqa: E402
import measure  # noqa: E402
import runner  # noqa: E402
import settling_post  # noqa: E402
import simulate  # noqa: E402
import sinc3_reference  # noqa: E402

WORD_RATE = simulate.CLOCK_HZ / simulate.RATIO
SKIPPED_WORDS = 8
WORDS = 4096
DC_WORDS = 32
DC_POINTS = [step / 10 for step in range(-11, 12)]
FIGURE_SIZE = (6.0, 3.4)
BAND_HZ = 2000.0
RESPONSE_POINTS = [10, 100, 250, 500, 1000, 1500, 2000, 2500, 3000, 3500, 3900, 4000, 4100, 6000, 8000]
# the model_sndr bench's record: 2048 words after 8, seed 1
SNDR_SKIPPED_WORDS = 8
SNDR_WORDS = 2048


# decimator response

def sinc3_gain(frequency, ratio=simulate.RATIO, clock=simulate.CLOCK_HZ):
    """Magnitude of the sinc3 decimator's response at a frequency of its input, 1 at dc."""
    phase = math.pi * frequency / clock
    if abs(math.sin(phase)) < 1e-15:
        return 1.0
    # rounding leaves about 1e-16 at the nulls, multiples of the word rate
    if abs(math.sin(ratio * phase)) < 1e-12:
        return 0.0
    return abs(math.sin(ratio * phase) / (ratio * math.sin(phase))) ** 3


def gain_db(frequency):
    gain = sinc3_gain(frequency)
    return 20 * math.log10(gain) if gain > 0 else -math.inf


def folded(frequency, word_rate=WORD_RATE):
    """Frequency in the words at which an input at this frequency appears."""
    remainder = math.fmod(frequency, word_rate)
    return min(remainder, word_rate - remainder)


def group_delay_periods(ratio=simulate.RATIO):
    """Delay of the kernel's centre behind the last bit of a word, in clock periods."""
    return (len(sinc3_reference.kernel(ratio)) - 1) / 2


def response_rows(points=RESPONSE_POINTS):
    return [(frequency, gain_db(frequency), folded(frequency)) for frequency in points]


def response_table(rows):
    lines = ["| Input (Hz) | Gain (dB) | Word frequency (Hz) |", "|---|---|---|"]
    for frequency, gain, word_frequency in rows:
        shown = "null" if gain == -math.inf else f"{gain:.2f}"
        lines.append(f"| {frequency:g} | {shown} | {word_frequency:g} |")
    return "\n".join(lines)


def response(image):
    figure, (band, wide) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for axis, top, bottom in ((band, BAND_HZ, -14), (wide, 4 * WORD_RATE, -120)):
        frequencies = numpy.linspace(0, top, 2001)
        axis.plot(frequencies / 1e3, [max(gain_db(frequency), -160) for frequency in frequencies], linewidth=0.8)
        axis.set_xlim(0, top / 1e3)
        axis.set_ylim(bottom, 1)
        axis.set_xlabel("input frequency (kHz)")
        axis.grid(True, linewidth=0.3)
    band.set_ylabel("gain (dB)")
    band.set_title("1 Hz to 2 kHz", fontsize=9)
    wide.axvspan(0, BAND_HZ / 1e3, color="grey", alpha=0.15, linewidth=0)
    wide.set_title("to 16 kHz, band shaded", fontsize=9)
    figure.suptitle("sinc3 decimator, M = 256 at 1.024 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(image, dpi=100)
    plt.close(figure)


def flat_band_sndr_db(samples, signal_hz, clock=simulate.CLOCK_HZ, low=1.0, high=BAND_HZ):
    """SNDR of a coherent sine in a stream at the clock rate, every bin from low to high weighted
    alike, as a brick-wall filter over the band would see it."""
    return measure.sndr_db(samples, clock, signal_hz, low, high)


def levels(bits):
    """A bit of 1 as +1 and of 0 as -1."""
    sinc3_reference.check_bits(bits)
    return [2 * bit - 1 for bit in bits]


def both_sndr(parameters, work, corner, words=SNDR_WORDS, skipped=SNDR_SKIPPED_WORDS):
    """The model at -6 dBFS and 500 Hz: SNDR of the decimated words and of the bits over a flat band."""
    run = simulate.run(work, parameters, corner=corner, sine_a=0.5 * simulate.FULL_SCALE, sine_hz=500.0,
                       periods=(skipped + words) * simulate.RATIO + 1, seed=1)
    kept = run.words[skipped:skipped + words]
    if len(kept) != words:
        raise measure.MeasureError(f"the decimator gave {len(run.words)} words, {skipped + words} expected")
    bits = run.bits[skipped * simulate.RATIO:(skipped + words) * simulate.RATIO]
    return measure.sndr_db(kept, WORD_RATE, 500.0), flat_band_sndr_db(levels(bits), 500.0)


def spectrum(parameters, work, image):
    run = simulate.run(work / "spectrum", parameters, corner="tt", sine_a=0.5 * simulate.FULL_SCALE,
                       sine_hz=500.0, periods=(SKIPPED_WORDS + WORDS) * simulate.RATIO + 1, seed=1)
    words = numpy.array(run.words[SKIPPED_WORDS:SKIPPED_WORDS + WORDS], dtype=float)
    sndr = measure.sndr_db(list(words), WORD_RATE, 500.0)
    flat = flat_band_sndr_db(levels(run.bits[SKIPPED_WORDS * simulate.RATIO:(SKIPPED_WORDS + WORDS) * simulate.RATIO]),
                             500.0)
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
    axis.set_title(f"model at tt, -6 dBFS at 500 Hz, {WORDS} words, Hann\n"
                   f"SNDR {sndr:.1f} dB after the decimator, {flat:.1f} dB in a flat band", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=100)
    plt.close(figure)
    return sndr, flat


def dc_transfer(parameters, work, image):
    """Signed dc error of the model over DC_POINTS, and the second integrator's largest state at each."""
    errors, peaks = [], []
    for level in DC_POINTS:
        run = simulate.run(work / "dc", parameters, corner="tt", dc_a=level * simulate.FULL_SCALE,
                           periods=(3 + DC_WORDS) * simulate.RATIO + 1, seed=1)
        words = run.words[3:3 + DC_WORDS]
        mean = sum(words) / len(words) / 2 ** 23
        errors.append(100 * (mean * measure.DAC_LEVEL_A - level * simulate.FULL_SCALE) / simulate.FULL_SCALE)
        peaks.append(run.peak("c"))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(DC_POINTS, errors, marker="o", markersize=3)
    axis.axvspan(-1, 1, color="grey", alpha=0.12, linewidth=0)
    axis.set_xlabel("dc input (FS), input range shaded")
    axis.set_ylabel("signed error (% FS)")
    axis.set_title(f"model at tt, mean of {DC_WORDS} decimated words x 12.5 uA less the input", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image, dpi=100)
    plt.close(figure)
    return errors, peaks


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


def main(argv):
    image_folder = ROOT / "doc" / "img"
    if argv[1:2] == ["response"] and len(argv) == 2:
        response(image_folder / "decimator_response.png")
        print(response_table(response_rows()))
        print(f"group delay {group_delay_periods():g} periods, "
              f"{group_delay_periods() / simulate.CLOCK_HZ * 1e6:.1f} us")
        return
    if argv[1:2] == ["sndr"] and len(argv) > 2:
        try:
            for log in argv[2:]:
                parameters = characterise.parameters_from_log(read_log(Path(log)))
                corner = Path(log).parent.name
                weighted, flat = both_sndr(parameters, ROOT / "build" / "doc" / "sndr" / corner, corner)
                print(f"{log}: sndr {weighted:.2f} dB after the decimator, {flat:.2f} dB in a flat band")
        except (runner.BenchError, measure.MeasureError, simulate.ModelError) as problem:
            raise SystemExit(f"plots: {problem}")
        return
    if len(argv) != 3:
        raise SystemExit("usage: plots.py PARAMETERS_LOG SETTLING_RUN_FOLDER | response | sndr PARAMETERS_LOG...")
    log, settling_folder = Path(argv[1]), Path(argv[2])
    if not (settling_folder / "settling.dat").is_file():
        raise SystemExit(f"plots: {settling_folder / 'settling.dat'} is missing; run make datasheet-plots")
    try:
        parameters = characterise.parameters_from_log(read_log(log))
        work = ROOT / "build" / "doc" / "model"
        sndr, flat = spectrum(parameters, work, image_folder / "model_spectrum.png")
        errors, peaks = dc_transfer(parameters, work, image_folder / "model_dc_error.png")
        settling(settling_folder, image_folder / "settling.png")
        response(image_folder / "decimator_response.png")
    except (runner.BenchError, measure.MeasureError, simulate.ModelError) as problem:
        raise SystemExit(f"plots: {problem}")
    for level, error, peak in zip(DC_POINTS, errors, peaks):
        print(f"plots: model at {level:+.1f} FS, dc error {error:+.3f} % FS, second integrator peak {peak:.1f} uA")
    inside = [error for level, error in zip(DC_POINTS, errors) if abs(level) <= 1]
    print(f"plots: model sndr {sndr:.2f} dB after the decimator, {flat:.2f} dB in a flat band, "
          f"dc error {min(inside):.3f} to {max(inside):.3f} % FS within +-1 FS")


def read_log(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run make datasheet-plots")
    return path.read_text()


if __name__ == "__main__":
    main(sys.argv)
