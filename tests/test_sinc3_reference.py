import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import sinc3_reference as reference  # noqa: E402

HALF_GAIN = 2 ** 23


# kernel

def test_kernel_shape():
    taps = reference.KERNEL
    assert len(taps) == 766
    assert sum(taps) == 2 ** 24
    assert taps[:3] == [1, 3, 6]
    assert taps[255] == math.comb(257, 2)
    assert max(taps) == taps[382] == taps[383] == 3 * 2 ** 14
    assert taps == taps[::-1]


def test_impulse_response_is_the_kernel():
    bits = [1] + [0] * 899
    response = [reference.filter_at(bits, index) for index in range(len(bits))]
    assert response == reference.KERNEL + [0] * (900 - 766)


def test_impulse_words_sample_the_kernel():
    bits = [0] * 10 + [1] + [0] * (4 * 256 - 11)
    expected = [reference.KERNEL[255 - 10], reference.KERNEL[511 - 10], reference.KERNEL[767 - 10], 0]
    assert reference.words(bits) == [tap - HALF_GAIN for tap in expected]


# constant and dc streams

def test_all_ones_from_reset():
    # the step response is C(n + 3, 3) over the first group, less three shifted copies after it
    first = math.comb(258, 3) - HALF_GAIN
    second = math.comb(514, 3) - 3 * math.comb(258, 3) - HALF_GAIN
    assert reference.words([1] * 6 * 256) == [first, second] + [HALF_GAIN] * 4
    assert first == -5559552 and second == 5625088


def test_all_zeros():
    assert reference.words([0] * 6 * 256) == [-HALF_GAIN] * 6


def test_dc_streams():
    assert reference.words([1, 1, 1, 0] * 6 * 64)[2:] == [2 ** 22] * 4
    assert reference.words([1, 0, 0, 0] * 6 * 64)[2:] == [-2 ** 22] * 4
    assert reference.words([1, 0] * 6 * 128)[2:] == [0] * 4


def test_only_whole_groups_give_words():
    assert len(reference.words([1] * 255)) == 0
    assert len(reference.words([1] * 256)) == 1
    assert len(reference.words([1] * 767)) == 2


# comparison

def random_bits(count, seed=1):
    draw = random.Random(seed)
    return [draw.randint(0, 1) for _ in range(count)]


def test_a_word_one_step_off_is_caught():
    expected = reference.words(random_bits(8 * 256))
    assert reference.mismatches(expected, list(expected)) == 0
    for index in (0, 5):
        for step in (1, -1):
            changed = list(expected)
            changed[index] += step
            assert reference.mismatches(expected, changed) == 1


def test_a_shifted_stream_is_caught():
    bits = random_bits(8 * 256 + 1)
    expected = reference.words(bits[1:])
    assert reference.mismatches(expected, reference.words(bits[:-1])) >= 6
    assert reference.mismatches(expected, reference.words([0] + bits[1:-1])) >= 6


def test_missing_and_extra_words_count():
    expected = reference.words(random_bits(4 * 256))
    assert reference.mismatches(expected, expected[:-1]) == 1
    assert reference.mismatches(expected, expected + [0]) == 1
    assert reference.mismatches(expected, []) == 4


def test_bits_other_than_0_and_1_fail():
    with pytest.raises(reference.StreamError):
        reference.words([0, 1, 2] + [0] * 253)


# files

def test_files_round_trip(tmp_path):
    bits = random_bits(300)
    reference.write_bits(tmp_path / "bits.txt", bits)
    assert reference.read_bits(tmp_path / "bits.txt") == bits
    (tmp_path / "words.txt").write_text("-8388608\n8388608\n0\n")
    assert reference.read_words(tmp_path / "words.txt") == [-HALF_GAIN, HALF_GAIN, 0]


def test_missing_files_fail(tmp_path):
    with pytest.raises(reference.StreamError):
        reference.read_bits(tmp_path / "none.txt")
    with pytest.raises(reference.StreamError):
        reference.read_words(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "\n", "0110x1\n", "0112\n", "01 10\n"])
def test_garbled_bit_files_fail(tmp_path, text):
    (tmp_path / "bits.txt").write_text(text)
    with pytest.raises(reference.StreamError):
        reference.read_bits(tmp_path / "bits.txt")


@pytest.mark.parametrize("text", ["12\nx\n", "12\n\n", "1.5\n", "16777216\n", "-16777217\n"])
def test_garbled_word_files_fail(tmp_path, text):
    (tmp_path / "words.txt").write_text(text)
    with pytest.raises(reference.StreamError):
        reference.read_words(tmp_path / "words.txt")
