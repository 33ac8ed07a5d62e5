import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gain_post  # noqa: E402
import runner  # noqa: E402
from runner import BenchError  # noqa: E402


def record(step, start=10e-6):
    """Copy currents of a cell b that moves by step each period, sampled every 5 ns over 20 periods."""
    times = [k * 5e-9 for k in range(int(20 * runner.PERIOD / 5e-9))]
    into_p, into_n = [], []
    for when in times:
        held = start + step * ((when - 10e-9) // runner.PERIOD)
        copy = held / gain_post.COPY
        into_p.append(-copy / 2)
        into_n.append(copy / 2)
    return times, into_p, into_n


def test_a_known_step_is_read_back():
    assert gain_post.held_slope(*record(-2e-6)) == pytest.approx(-2e-6, rel=1e-6)


def test_gain_of_two_with_an_offset_drift_that_drops_out():
    drift = 0.033e-6
    b_gain, found = gain_post.gain(-2e-6 + drift, 2e-6 + drift)
    assert b_gain == pytest.approx(2.0)
    assert found == pytest.approx(drift)


def test_swapped_inputs_give_the_sign_away():
    b_gain, _ = gain_post.gain(2e-6, -2e-6)
    assert b_gain == pytest.approx(-2.0)


def test_a_half_copy_would_show_as_half_the_gain():
    plus = gain_post.held_slope(*record(-1e-6))
    minus = gain_post.held_slope(*record(1e-6))
    assert gain_post.gain(plus, minus)[0] == pytest.approx(1.0, rel=1e-6)


def test_a_short_record_fails():
    times, into_p, into_n = record(-2e-6)
    cut = len(times) // 3
    with pytest.raises(BenchError):
        gain_post.held_slope(times[:cut], into_p[:cut], into_n[:cut])
