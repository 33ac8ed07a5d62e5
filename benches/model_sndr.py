"""SNDR of the model at -6 dBFS and 500 Hz after the sinc3 decimator, blocks characterised at this corner."""
import sys

import measure
import runner
from runner import BenchError, figure

sys.path.insert(0, str(runner.ROOT / "model"))
import characterise  # noqa: E402
import simulate  # noqa: E402

SINE_FS = 0.5
SINE_HZ = 500.0
WORD_RATE = simulate.CLOCK_HZ / simulate.RATIO
# loop start and filter fill, then 2048 words: 256 whole signal periods
SKIPPED_WORDS = 8
WORDS = 2048
SEED = 1


def body():
    folder = runner.work_dir()
    parameters = characterise.characterise(folder / "model")
    # one period more, since a word leaves the decimator a clock after its last bit
    periods = (SKIPPED_WORDS + WORDS) * simulate.RATIO + 1
    try:
        model = simulate.run(folder / "model" / "run", parameters, corner=runner.setting("CORNER", "unnamed"),
                             sine_a=SINE_FS * simulate.FULL_SCALE, sine_hz=SINE_HZ, periods=periods, seed=SEED)
    except simulate.ModelError as problem:
        raise BenchError(str(problem))
    words = model.words[SKIPPED_WORDS:SKIPPED_WORDS + WORDS]
    if len(words) != WORDS:
        raise BenchError(f"the decimator gave {len(model.words)} words, {SKIPPED_WORDS + WORDS} expected")
    figure("sndr_db", measure.sndr_db(words, WORD_RATE, SINE_HZ), 5)
    figure("model_b_peak_ua", model.peak("b"))
    figure("model_c_peak_ua", model.peak("c"))


if __name__ == "__main__":
    runner.main(body)
