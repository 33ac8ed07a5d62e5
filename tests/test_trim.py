import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tester"))
import trim  # noqa: E402

FILL = [-6954799, -1317677, 67105]


def word_for(offset_na):
    return round(offset_na / 12500 * 2 ** 23)


def record(offset_na, count=trim.MINIMUM_WORDS):
    return FILL + [word_for(offset_na)] * count


def write(folder, words):
    path = folder / "words.txt"
    path.write_text("".join(f"{word}\n" for word in words))
    return path


# known offsets

def test_offset_near_half_a_step_gives_the_nearest_code_in_both_signs():
    assert trim.procedure(record(112))[1] == -4
    assert trim.procedure(record(-112))[1] == 4
    assert trim.procedure(record(113))[1] == -5
    assert trim.procedure(record(-113))[1] == 5


def test_conversion_goes_through_the_feedback_level():
    offset, _ = trim.procedure(record(100))
    assert offset == pytest.approx(100, abs=0.01)
    assert trim.offset_na(2 ** 23) == 12500


def test_zero_offset_gives_code_zero():
    assert trim.procedure(record(0)) == (0, 0)
    assert trim.code_bits(0) == "00000"


def test_fill_words_are_left_out_of_the_mean():
    words = [8000000, -8000000, 8000000] + [word_for(50)] * trim.MINIMUM_WORDS
    assert trim.procedure(words)[1] == -2


def test_bits_are_twos_complement_with_trim4_first():
    assert trim.code_bits(-4) == "11100"
    assert trim.code_bits(4) == "00100"
    assert trim.code_bits(-16) == "10000"
    assert trim.code_bits(15) == "01111"


# ends of the range

def test_both_ends_of_the_range_are_accepted():
    assert trim.trim_code(400) == -16
    assert trim.trim_code(-375) == 15


def test_a_code_beyond_either_end_is_refused():
    with pytest.raises(trim.OutOfRange):
        trim.trim_code(-390)
    with pytest.raises(trim.OutOfRange):
        trim.trim_code(415)
    with pytest.raises(trim.OutOfRange):
        trim.code_bits(16)


# bad records

def test_a_short_record_is_refused():
    assert trim.procedure(record(0, trim.MINIMUM_WORDS))[1] == 0
    with pytest.raises(trim.TrimError, match="at least 16"):
        trim.procedure(record(0, trim.MINIMUM_WORDS - 1))


def test_a_garbled_word_is_refused():
    for text in ("67105\n6710x\n", "67105\n671.05\n", "67105\n1_000\n"):
        with pytest.raises(trim.TrimError, match="line 2"):
            trim.parse_words(text)


def test_a_saturated_word_is_refused_in_both_signs():
    for rail in (2 ** 23, -2 ** 23):
        words = record(0)
        words[-1] = rail
        with pytest.raises(trim.TrimError, match="rail"):
            trim.mean_word(words)
    words = record(0)
    words[-1] = 2 ** 23 - 1
    trim.mean_word(words)


def test_out_of_range_fill_words_are_refused():
    for fill in (33554431, -33554432, 99999999999):
        words = [fill] + FILL[1:] + [word_for(0)] * trim.MINIMUM_WORDS
        text = "".join(f"{word}\n" for word in words)
        with pytest.raises(trim.TrimError, match="line 1 is not a 25-bit word"):
            trim.parse_words(text)
        with pytest.raises(trim.TrimError, match="word 1 is not a 25-bit word"):
            trim.mean_word(words)


def test_both_ends_of_a_25_bit_word_parse():
    assert trim.parse_words("16777215\n-16777216\n") == [2 ** 24 - 1, -2 ** 24]
    for text in ("16777216\n", "-16777217\n"):
        with pytest.raises(trim.TrimError, match="25-bit"):
            trim.parse_words(text)


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.read_words(tmp_path / "absent.txt")


# command

def test_command_writes_the_code(tmp_path):
    out = tmp_path / "code.txt"
    assert trim.main(["--words", str(write(tmp_path, record(-112))), "--out", str(out)]) == 0
    text = out.read_text()
    assert "trim_code = 4\n" in text
    assert "trim4..trim0 = 00100\n" in text


def test_command_fails_with_a_message(tmp_path, capsys):
    cases = [record(0, 4), FILL + ["5x"] * 16, record(0)[:-1] + [-2 ** 23], record(-500)]
    for number, words in enumerate(cases):
        path = tmp_path / f"bad_{number}.txt"
        path.write_text("".join(f"{word}\n" for word in words))
        assert trim.main(["--words", str(path)]) == 1
        assert capsys.readouterr().err.startswith("trim: ")
    assert trim.main(["--words", str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_command_refuses_out_of_range_fill_and_writes_no_code(tmp_path, capsys):
    out = tmp_path / "code.txt"
    for fill in (33554431, -33554432, 99999999999):
        path = write(tmp_path, [fill] + FILL[1:] + [word_for(0)] * trim.MINIMUM_WORDS)
        assert trim.main(["--words", str(path), "--out", str(out)]) == 1
        assert "not a 25-bit word" in capsys.readouterr().err
        assert not out.exists()


def test_offset_that_is_not_a_number_is_refused(capsys):
    for text in ("nan", "inf", "-inf", "sixty"):
        with pytest.raises(SystemExit) as stop:
            trim.main(["--model", "--offset-na", text])
        assert stop.value.code != 0
        assert "--offset-na" in capsys.readouterr().err
    assert trim.number("-60.5") == -60.5


# whole chain on the model

def test_model_with_a_positive_offset_gives_a_negative_code(tmp_path):
    offset, code = trim.procedure(trim.model_words(tmp_path, offset=100))
    assert offset == pytest.approx(100, abs=1)
    assert code == -4
