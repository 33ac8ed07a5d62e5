import bisect
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dout_timing_post as post  # noqa: E402
import runner  # noqa: E402

PERIOD = runner.PERIOD


def square(times, edges, high=1.8, rise=0.1e-9):
    """A waveform that steps between 0 and high at each edge in turn, starting low."""
    values = []
    for when in times:
        count = bisect.bisect_right(edges, when)
        level = high if count % 2 else 0.0
        if count and when - edges[count - 1] < rise:
            share = (when - edges[count - 1]) / rise
            level = high * share if count % 2 else high * (1 - share)
        values.append(level)
    return values


# crossings

def test_crossing_is_interpolated_between_points():
    times = [0, 1e-9, 2e-9, 3e-9]
    values = [0, 0, 1.8, 1.8]
    assert post.crossings(times, values, 0.9, True) == [pytest.approx(1.5e-9)]
    assert post.crossings(times, values, 0.9, False) == []
    assert post.crossings(times, values[::-1], 0.9, False) == [pytest.approx(1.5e-9)]


def test_crossing_of_a_waveform_without_points_fails():
    with pytest.raises(runner.BenchError):
        post.crossings([0], [0], 0.9, True)
    with pytest.raises(runner.BenchError):
        post.crossings([0, 1], [0], 0.9, True)


# delays

def test_each_event_takes_its_latest_edge():
    edges = [0, PERIOD, 2 * PERIOD]
    events = [5e-9, PERIOD + 11e-9, 2 * PERIOD + 7e-9]
    assert post.delays_after(edges, events) == [pytest.approx(5e-9), pytest.approx(11e-9), pytest.approx(7e-9)]
    assert post.delays_after(edges[::-1], events) == [pytest.approx(5e-9), pytest.approx(11e-9), pytest.approx(7e-9)]


def test_event_before_the_first_edge_or_a_period_late_fails():
    with pytest.raises(runner.BenchError, match="before the first"):
        post.delays_after([10e-9], [5e-9])
    with pytest.raises(runner.BenchError, match="whole period"):
        post.delays_after([0], [PERIOD + 1e-9])


# whole post script on a known run

def write_run(folder, dout_delays):
    start = 10e-9
    clock_edges, p2_edges, dout_edges = [], [], []
    for period in range(24):
        rise = start + period * PERIOD
        clock_edges += [rise, rise + PERIOD / 2]
        p2_edges += [rise + 6e-9, rise + PERIOD / 2 + 15e-9]
        if period >= 1:
            dout_edges.append(rise + dout_delays[period % len(dout_delays)])
    times = sorted({round(when / 0.05e-9) * 0.05e-9 + offset * 0.05e-9
                    for when in clock_edges + p2_edges + dout_edges for offset in range(-2, 4)}
                   | {step * 20e-9 for step in range(int(24 * PERIOD / 20e-9))})
    # p2 starts high, so its first listed edge is a fall
    p2 = [1.8 - value for value in square(times, sorted(p2_edges))]
    columns = [times, square(times, sorted(clock_edges)), p2, square(times, dout_edges)]
    lines = [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    (folder / "dout_timing.dat").write_text("\n".join(lines) + "\n")


def test_post_reports_the_known_delays(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [10.05e-9, 11.05e-9, 12.05e-9])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.body()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # each crossing sits half an edge after its step
    assert float(figures["clk_p2_min_ns"]) == pytest.approx(6.0, abs=0.01)
    assert float(figures["p2_dout_min_ns"]) == pytest.approx(4.05, abs=0.01)
    assert float(figures["clk_dout_min_ns"]) == pytest.approx(10.05, abs=0.01)
    assert float(figures["clk_dout_max_ns"]) == pytest.approx(12.05, abs=0.01)


def test_post_without_dout_changes_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [PERIOD * 0.5])
    text = (tmp_path / "dout_timing.dat").read_text().splitlines()
    flat = [" ".join(line.split()[:3] + ["0"]) for line in text]
    (tmp_path / "dout_timing.dat").write_text("\n".join(flat) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(runner.BenchError, match="dout rose 0"):
        post.body()


def test_post_with_a_garbled_or_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        post.body()
    (tmp_path / "dout_timing.dat").write_text("0 0 1.8 0\n1e-9 x 1.8 0\n")
    with pytest.raises(runner.BenchError, match="not numeric"):
        post.body()
