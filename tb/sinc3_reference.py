"""Words the sinc3 decimator must give, by direct convolution of its bit stream with the kernel."""
from pathlib import Path

RATIO = 256
WORD_BITS = 25


class StreamError(ValueError):
    pass


def convolve(first, second):
    result = [0] * (len(first) + len(second) - 1)
    for i, a in enumerate(first):
        for j, b in enumerate(second):
            result[i + j] += a * b
    return result


def kernel(ratio=RATIO):
    boxcar = [1] * ratio
    return convolve(convolve(boxcar, boxcar), boxcar)


KERNEL = kernel()


def check_bits(bits):
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise StreamError(f"bit {index} is {bit!r}, not 0 or 1")


def filter_at(bits, index, taps=KERNEL):
    """Sum of taps[j] * bits[index - j]; bits before the first count as 0."""
    return sum(taps[j] * bits[index - j] for j in range(min(len(taps), index + 1)))


def words(bits, ratio=RATIO):
    """One word after the last bit of each whole group of ratio bits, from a reset before bit 0."""
    check_bits(bits)
    taps = KERNEL if ratio == RATIO else kernel(ratio)
    half_gain = ratio ** 3 // 2
    return [filter_at(bits, last, taps) - half_gain for last in range(ratio - 1, len(bits), ratio)]


def mismatches(expected, actual):
    """Words that differ, plus words missing or extra at the end."""
    differ = sum(1 for want, got in zip(expected, actual) if want != got)
    return differ + abs(len(expected) - len(actual))


def read_bits(path):
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"{path} is missing")
    text = path.read_text().strip()
    if not text:
        raise StreamError(f"{path} holds no bits")
    stray = set(text) - {"0", "1"}
    if stray:
        raise StreamError(f"{path} holds {''.join(sorted(stray))!r} besides 0 and 1")
    return [int(bit) for bit in text]


def read_words(path):
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"{path} is missing")
    low, high = -2 ** (WORD_BITS - 1), 2 ** (WORD_BITS - 1) - 1
    result = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            word = int(line)
        except ValueError:
            raise StreamError(f"{path} line {number} is not a word: {line!r}")
        if not low <= word <= high:
            raise StreamError(f"{path} line {number} is outside {WORD_BITS} bits: {word}")
        result.append(word)
    return result


def write_bits(path, bits):
    check_bits(bits)
    Path(path).write_text("".join(str(bit) for bit in bits) + "\n")
