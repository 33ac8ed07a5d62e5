import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import operating_range  # noqa: E402
import runner  # noqa: E402


def test_reference_and_clock_are_replaced_in_the_testbench():
    text = operating_range.BENCH.read_text()
    changed = operating_range.bench_circuit(text, 11, 1.1264e6)
    assert "iref refsupply iref 11u" in changed
    assert "{0.5/1126400-1n} {1/1126400}" in changed
    assert "1.024meg" not in changed
    assert operating_range.bench_circuit(text, 10, 1.024e6).count("iref refsupply iref 10u") == 1


def test_a_testbench_without_the_lines_fails():
    text = operating_range.BENCH.read_text()
    with pytest.raises(runner.BenchError, match="0 copies"):
        operating_range.bench_circuit(text.replace("iref refsupply iref 10u", "iref refsupply iref 12u"), 11, 1e6)
    with pytest.raises(runner.BenchError, match="2 copies"):
        operating_range.bench_circuit(text + operating_range.CLOCK_TEXT, 11, 1e6)
    with pytest.raises(runner.BenchError, match="positive"):
        operating_range.bench_circuit(text, 0, 1e6)
    with pytest.raises(runner.BenchError, match="positive"):
        operating_range.bench_circuit(text, 10, -1e6)


def test_scaled_error_follows_the_reference_in_both_directions():
    high = 0.8 * 0.5 * 10 / 11
    low = 0.8 * 0.5 * 10 / 9
    assert operating_range.scaled_error_pct(high, 0.5, 11) == pytest.approx(0, abs=1e-9)
    assert operating_range.scaled_error_pct(low, 0.5, 9) == pytest.approx(0, abs=1e-9)
    assert measure.error_pct(high, 0.5) == pytest.approx(4.545, abs=0.001)
    assert measure.error_pct(low, 0.5) == pytest.approx(5.556, abs=0.001)
    # at 11 uA the full scale is 11 uA, so a mean that reads 0.5 FS of 10 uA is 0.45 FS
    assert operating_range.scaled_error_pct(0.4, 0.5, 11) == pytest.approx(4.545, abs=0.001)
    with pytest.raises(runner.BenchError):
        operating_range.scaled_error_pct(0.4, 0.5, 0)


def test_bits_are_read_a_quarter_period_into_each_clock_period():
    times = operating_range.sample_times(1.1264e6, 3)
    period = 1 / 1.1264e6
    assert times == pytest.approx([10e-9 + period / 4, 10e-9 + period * 5 / 4, 10e-9 + period * 9 / 4])
    assert operating_range.sample_times(0.9216e6, 2)[1] == pytest.approx(10e-9 + 1.25 / 0.9216e6)


def test_a_setting_that_is_not_a_number_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IREF_UA", "eleven")
    with pytest.raises(runner.BenchError, match="not a number"):
        operating_range.number("IREF_UA", "10")
