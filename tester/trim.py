#!/usr/bin/env python3
"""Offset trim of ELVASI at 27 C from the decimated words of a zeroed input."""
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import simulate  # noqa: E402

FULL_WORD = 2 ** 23
WORD_BITS = 25
LOWEST_WORD = -2 ** (WORD_BITS - 1)
HIGHEST_WORD = 2 ** (WORD_BITS - 1) - 1
DAC_LEVEL_NA = 12500.0
STEP_NA = 25.0
LOWEST_CODE = -16
HIGHEST_CODE = 15
FILL_WORDS = 3
# 16 words (4 ms) after the fill: white noise at the specification's 6 nA rms over 1 Hz to 2 kHz
# falls to 6 / sqrt(16) = 1.5 nA rms in their mean, a sixteenth of a step, so the nearest code is
# missed only within about 4.5 nA (3 sigma) of a half step.
MINIMUM_WORDS = 16
# one group of periods more than the words needed, since the run's last word falls after its end
PERIODS = (FILL_WORDS + MINIMUM_WORDS + 1) * simulate.RATIO
SEED = 1


class TrimError(ValueError):
    pass


class OutOfRange(TrimError):
    pass


def parse_words(text, source="record"):
    words = []
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if not field:
            continue
        if not re.fullmatch(r"[+-]?[0-9]+", field):
            raise TrimError(f"{source} line {number} is not a decimal word: {line!r}")
        word = int(field)
        if not LOWEST_WORD <= word <= HIGHEST_WORD:
            raise TrimError(f"{source} line {number} is not a {WORD_BITS}-bit word: {word}")
        words.append(word)
    return words


def read_words(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise TrimError(f"cannot read {path}: {problem}")
    return parse_words(text, str(path))


def mean_word(words):
    """Mean of the words after the filter fill, refusing a short or saturated record."""
    for number, word in enumerate(words, 1):
        if not LOWEST_WORD <= word <= HIGHEST_WORD:
            raise TrimError(f"word {number} is not a {WORD_BITS}-bit word: {word}")
    kept = words[FILL_WORDS:]
    if len(kept) < MINIMUM_WORDS:
        raise TrimError(f"{len(words)} words leave {len(kept)} after the {FILL_WORDS} fill words, "
                        f"and at least {MINIMUM_WORDS} are needed")
    for number, word in enumerate(kept, FILL_WORDS + 1):
        if abs(word) >= FULL_WORD:
            raise TrimError(f"word {number} is {word}, at or beyond the rail of +-{FULL_WORD}")
    return sum(kept) / len(kept)


def offset_na(mean):
    """Input-referred offset for a mean word, through the 12.5 uA feedback level."""
    return mean / FULL_WORD * DAC_LEVEL_NA


def trim_code(offset):
    """Nearest code that cancels an offset in nA, halves rounded away from zero."""
    steps = -offset / STEP_NA
    code = int(math.copysign(math.floor(abs(steps) + 0.5), steps))
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise OutOfRange(f"an offset of {offset:.1f} nA needs code {code}, outside "
                         f"{LOWEST_CODE} to {HIGHEST_CODE}")
    return code


def code_bits(code):
    """trim4 to trim0, two's complement."""
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise OutOfRange(f"code {code} is outside {LOWEST_CODE} to {HIGHEST_CODE}")
    return format(code & 0b11111, "05b")


def procedure(words):
    """Offset in nA and trim code from a record of words that starts at reset."""
    offset = offset_na(mean_word(words))
    return offset, trim_code(offset)


def model_words(folder, offset=0.0, step=STEP_NA, code=0, periods=PERIODS, seed=SEED):
    """Words of the model at zero input, with an offset and trim step in nA and a trim code."""
    parameters = {"OFFSET": offset * 1e-9, "TRIM_STEP": step * 1e-9}
    return simulate.run(folder, parameters=parameters, trim_code=code, periods=periods, seed=seed).words


def report(words, offset, code):
    return (f"words = {len(words)}\n"
            f"fill_words = {FILL_WORDS}\n"
            f"offset_na = {offset:.2f}\n"
            f"trim_code = {code}\n"
            f"trim4..trim0 = {code_bits(code)}\n")


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="trim.py", description="Trim code of ELVASI from decimated words taken at zero input and 27 C.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--words", metavar="FILE", help="one decimal word a line, from reset on")
    source.add_argument("--model", action="store_true", help="words from a run of the model at zero input")
    parser.add_argument("--offset-na", type=number, help="model input-referred offset (default 0)")
    parser.add_argument("--step-na", type=number, help=f"model trim step (default {STEP_NA:g})")
    parser.add_argument("--periods", type=int, help=f"model clock periods (default {PERIODS})")
    parser.add_argument("--seed", type=int, help=f"model seed (default {SEED})")
    parser.add_argument("--out", metavar="FILE", help="write the code here rather than to stdout")
    options = parser.parse_args(argv)
    model_only = [options.offset_na, options.step_na, options.periods, options.seed]
    if not options.model and any(value is not None for value in model_only):
        parser.error("--offset-na, --step-na, --periods and --seed apply to --model only")
    return options


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    return value


def given(value, default):
    return default if value is None else value


def main(argv=None):
    options = arguments(argv)
    try:
        if options.model:
            with tempfile.TemporaryDirectory(prefix="elvasi_trim_") as folder:
                words = model_words(folder, given(options.offset_na, 0.0), given(options.step_na, STEP_NA),
                                    periods=given(options.periods, PERIODS), seed=given(options.seed, SEED))
        else:
            words = read_words(options.words)
        offset, code = procedure(words)
        text = report(words, offset, code)
        if options.out:
            Path(options.out).write_text(text)
        else:
            sys.stdout.write(text)
    except (TrimError, simulate.ModelError, OSError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
