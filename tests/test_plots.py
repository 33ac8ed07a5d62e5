import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
sys.path.insert(0, str(ROOT / "tb"))
import sinc3_reference  # noqa: E402

CLOCK = 1.024e6
COUNT = 2 ** 17


def tone(hz, amplitude):
    return amplitude * numpy.sin(2 * math.pi * hz * numpy.arange(COUNT) / CLOCK)


# decimator response

def test_known_gains_in_and_above_the_band():
    assert plots.gain_db(0) == 0
    assert plots.gain_db(500) == pytest.approx(-0.673, abs=0.002)
    assert plots.gain_db(1000) == pytest.approx(-2.736, abs=0.002)
    assert plots.gain_db(2000) == pytest.approx(-11.767, abs=0.002)
    assert plots.gain_db(2500) == pytest.approx(-19.645, abs=0.002)


def test_nulls_at_multiples_of_the_word_rate():
    for frequency in (4000, 8000, 12000):
        assert plots.sinc3_gain(frequency) == 0
        assert plots.gain_db(frequency) == -math.inf
    assert plots.sinc3_gain(3999) > 0


def test_gain_is_the_kernels_own():
    taps = numpy.array(sinc3_reference.KERNEL, dtype=float)
    for frequency in (500, 2500, 6000):
        phases = numpy.exp(-2j * math.pi * frequency / CLOCK * numpy.arange(len(taps)))
        assert plots.sinc3_gain(frequency) == pytest.approx(abs((taps * phases).sum()) / taps.sum(), rel=1e-9)


def test_folding_into_the_words():
    assert plots.folded(500) == 500
    assert plots.folded(2500) == 1500
    assert plots.folded(3999) == pytest.approx(1)
    assert plots.folded(4100) == pytest.approx(100)
    assert plots.folded(6000) == 2000


def test_group_delay():
    assert plots.group_delay_periods() == 382.5
    assert plots.group_delay_periods(4) == 4.5


def test_table_marks_the_nulls():
    table = plots.response_table(plots.response_rows([500, 2500, 4000]))
    lines = table.splitlines()
    assert lines[2] == "| 500 | -0.67 | 500 |"
    assert lines[3] == "| 2500 | -19.64 | 1500 |"
    assert lines[4] == "| 4000 | null | 0 |"


# flat band

def test_flat_band_counts_a_spur_at_the_band_edge_in_full():
    samples = tone(500, 1) + tone(1906.25, 1e-3)
    assert plots.flat_band_sndr_db(samples, 500) == pytest.approx(60.0, abs=0.01)


def test_flat_band_leaves_out_what_lies_above_the_band():
    samples = tone(500, 1) + tone(1906.25, 1e-3) + tone(2500, 0.1)
    assert plots.flat_band_sndr_db(samples, 500) == pytest.approx(60.0, abs=0.01)


def test_flat_band_white_noise():
    # noise of 1.28e-4 over 512 kHz leaves 5e-7 in 2 kHz, against 0.5 of signal
    random = numpy.random.default_rng(1)
    samples = tone(500, 1) + random.normal(0, math.sqrt(1.28e-4), COUNT)
    assert plots.flat_band_sndr_db(samples, 500) == pytest.approx(60.0, abs=1.0)


def test_levels_of_bits():
    assert plots.levels([1, 0, 1]) == [1, -1, 1]
    with pytest.raises(sinc3_reference.StreamError):
        plots.levels([1, 2])


def test_garbled_stream_fails():
    samples = list(tone(500, 1) + tone(1906.25, 1e-3))
    samples[10] = float("nan")
    with pytest.raises(plots.measure.MeasureError):
        plots.flat_band_sndr_db(samples, 500)
    with pytest.raises(plots.measure.MeasureError):
        plots.flat_band_sndr_db(tone(500, 1)[:40], 500)


# command

def test_usage_and_missing_log(tmp_path):
    with pytest.raises(SystemExit, match="usage"):
        plots.main(["plots.py"])
    with pytest.raises(SystemExit, match="missing"):
        plots.main(["plots.py", "sndr", str(tmp_path / "tt" / "command.log")])
