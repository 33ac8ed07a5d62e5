import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settling_post  # noqa: E402
from runner import BenchError  # noqa: E402

PERIOD = 1 / 1.024e6
STEP = 0.5e-9


def waveforms(tau_p, tau_n, high_p=94e-6, low_n=19e-6, swing=10e-6):
    """Three p1a pulses and a cell whose two sides step at the third, each with its own time constant."""
    times = [k * STEP for k in range(int(2.5e-6 / STEP))]
    start = 2 * PERIOD + 10e-9
    p1a, side_p, side_n = [], [], []
    for when in times:
        phase = when % PERIOD
        p1a.append(1.8 if 10e-9 <= phase < 450e-9 else 0.0)
        since = when - start
        fade_p = math.exp(-since / tau_p) if since > 0 else 1.0
        fade_n = math.exp(-since / tau_n) if since > 0 else 1.0
        side_p.append(high_p - swing * fade_p)
        side_n.append(low_n + swing * fade_n)
    return times, p1a, side_p, side_n


def test_equal_sides_settle_in_tau_times_log_1000():
    result = settling_post.peak_settling(*waveforms(20e-9, 20e-9))
    expected = 20e-9 * math.log(1000)
    for name in ("settle", "settle_p", "settle_n"):
        assert result[name] == pytest.approx(expected, rel=0.02)
    assert result["peak_difference"] == pytest.approx(75e-6, rel=1e-3)


def test_each_side_keeps_its_own_figure_in_both_orders():
    first = settling_post.peak_settling(*waveforms(20e-9, 40e-9))
    second = settling_post.peak_settling(*waveforms(40e-9, 20e-9))
    assert first["settle_p"] == pytest.approx(20e-9 * math.log(1000), rel=0.02)
    assert first["settle_n"] == pytest.approx(40e-9 * math.log(1000), rel=0.02)
    assert second["settle_p"] == pytest.approx(first["settle_n"], rel=1e-3)
    assert second["settle_n"] == pytest.approx(first["settle_p"], rel=1e-3)
    # the difference has twice the step, so its band is wider than the slow side's own
    assert first["settle"] == pytest.approx(second["settle"], rel=1e-3)
    assert first["settle_p"] < first["settle"] < first["settle_n"]


def test_a_cell_off_its_peak_state_is_refused():
    times, p1a, side_p, side_n = waveforms(20e-9, 20e-9)
    with pytest.raises(BenchError, match="not the peak state"):
        settling_post.peak_settling(times, p1a, [value / 2 for value in side_p], side_n)
    with pytest.raises(BenchError, match="differentially"):
        settling_post.peak_settling(times, p1a, side_p, side_p)


def test_unsettled_tail_is_refused():
    with pytest.raises(BenchError, match="settling"):
        settling_post.peak_settling(*waveforms(20e-9, 200e-9))


def test_missing_or_garbled_columns_fail(tmp_path):
    three = tmp_path / "three.dat"
    three.write_text("0 0 1e-6\n1e-9 0 1e-6\n")
    with pytest.raises(BenchError, match="fields"):
        settling_post.cell_currents(three)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 1e-6 x\n")
    with pytest.raises(BenchError, match="not numeric"):
        settling_post.cell_currents(garbled)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(BenchError, match="no data"):
        settling_post.cell_currents(empty)


def test_probe_currents_are_negated_and_scaled_by_the_fingers(tmp_path):
    record = tmp_path / "settling.dat"
    record.write_text("0 1.8 -5e-6 -1e-6\n")
    _, _, side_p, side_n = settling_post.cell_currents(record)
    assert side_p == [pytest.approx(80e-6)]
    assert side_n == [pytest.approx(16e-6)]
