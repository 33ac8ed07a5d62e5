import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import headroom_post  # noqa: E402
from runner import BenchError  # noqa: E402

GROUPS = {"first": 2, "second": 1}


def columns(pairs):
    """Columns of one time point: time, p1a, id, then a vds and vdsat column for each device."""
    result = [[0.0], [1.8], [90e-6]]
    for vds, vdsat in pairs:
        result += [[vds], [vdsat]]
    return result


def test_each_group_takes_its_smallest_margin():
    margins = headroom_post.group_margins(columns([(0.30, 0.10), (0.25, 0.12), (0.40, 0.15)]), 0, GROUPS)
    assert margins["first"] == pytest.approx(0.13)
    assert margins["second"] == pytest.approx(0.25)


def test_the_smallest_is_found_in_either_order():
    forward = headroom_post.group_margins(columns([(0.30, 0.10), (0.25, 0.12), (0.40, 0.15)]), 0, GROUPS)
    backward = headroom_post.group_margins(columns([(0.25, 0.12), (0.30, 0.10), (0.40, 0.15)]), 0, GROUPS)
    assert forward == backward


def test_pfet_signs_count_as_magnitudes():
    margins = headroom_post.group_margins(columns([(-0.22, -0.143), (-0.5, -0.1), (0.2, 0.1)]), 0, GROUPS)
    assert margins["first"] == pytest.approx(0.077)


def test_a_triode_device_gives_a_negative_margin():
    margins = headroom_post.group_margins(columns([(0.05, 0.10), (0.3, 0.1), (0.2, 0.1)]), 0, GROUPS)
    assert margins["first"] == pytest.approx(-0.05)


def test_a_missing_column_fails():
    with pytest.raises(BenchError, match="columns"):
        headroom_post.group_margins(columns([(0.3, 0.1), (0.3, 0.1)]), 0, GROUPS)


def test_the_deck_saves_every_device_of_the_groups():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "headroom.sp").read_text()
    saved = [line for line in deck.splitlines() if line.startswith("+ @m.")]
    assert len(saved) == 2 * sum(headroom_post.GROUPS.values())
