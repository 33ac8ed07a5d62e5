import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import couplings  # noqa: E402
import matching  # noqa: E402
from couplings import CouplingError  # noqa: E402
from matching import MatchingError  # noqa: E402

CELL = """* extracted
.subckt amp vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.1 as=0.1 ps=1.1 w=2 l=1
Cw0 out in 1.5e-15
Cw1 in out 0.5e-15
Cw2 out vss 4e-15
Cw3 in vdd 2e-16
.ends amp
"""


def test_centroid_offset_of_a_known_pair():
    first = [(0.0, 0.0), (4.0, 2.0)]
    second = [(1.0, 0.0), (1.0, 1.0)]
    assert matching.offset(first, second) == pytest.approx((1.0, 0.5))
    assert matching.offset(second, first) == pytest.approx((-1.0, -0.5))


def test_common_centroid_rows_give_no_offset():
    # PNNP over NPPN
    p = [(0, 0), (3, 0), (1, 1), (2, 1)]
    n = [(1, 0), (2, 0), (0, 1), (3, 1)]
    assert matching.offset(p, n) == pytest.approx((0.0, 0.0))


def test_empty_group_fails():
    with pytest.raises(MatchingError):
        matching.offset([], [(0.0, 0.0)])


def test_box_distances():
    assert matching.distance((0, 0, 1, 1), (3, 0, 4, 1)) == pytest.approx(2.0)
    assert matching.distance((3, 0, 4, 1), (0, 0, 1, 1)) == pytest.approx(2.0)
    assert matching.distance((0, 0, 1, 1), (4, 5, 5, 6)) == pytest.approx(5.0)
    assert matching.distance((0, 0, 2, 2), (1, 1, 3, 3)) == 0.0


def test_nearest_pair_in_both_orders():
    near = (0.0, 0.0, 1.0, 1.0)
    far = (10.0, 0.0, 11.0, 1.0)
    target = [(1.5, 0.0, 2.0, 1.0)]
    assert matching.nearest([far, near], target)[:2] == (pytest.approx(0.5), near)
    assert matching.nearest([near, far], target)[:2] == (pytest.approx(0.5), near)


def test_nearest_without_boxes_fails():
    with pytest.raises(MatchingError):
        matching.nearest([], [(0, 0, 1, 1)])


def test_couplings_add_both_orders_of_a_pair():
    found = couplings.capacitors(CELL, "amp")
    assert couplings.coupling(found, "in", "out") == pytest.approx(2.0e-15)
    assert couplings.coupling(found, "out", "in") == pytest.approx(2.0e-15)
    assert couplings.coupling(found, "in", "vss") == 0.0
    assert couplings.total(found, "out") == pytest.approx(6.0e-15)


def test_couplings_refuse_a_garbled_netlist():
    with pytest.raises(CouplingError):
        couplings.capacitors(CELL.replace("4e-15", "4x"), "amp")
    with pytest.raises(CouplingError):
        couplings.capacitors(CELL.replace(".ends amp\n", ""), "amp")
    with pytest.raises(CouplingError):
        couplings.capacitors(CELL, "other")
    with pytest.raises(CouplingError):
        couplings.total(couplings.capacitors(CELL, "amp"), "missing")


def test_couplings_command_fails_on_a_missing_file(tmp_path, capsys):
    assert couplings.main([str(tmp_path / "none.spice"), "amp", "in:out"]) == 1
    path = tmp_path / "amp.spice"
    path.write_text(CELL)
    assert couplings.main([str(path), "amp", "in:out", "out"]) == 0
    printed = capsys.readouterr().out
    assert "in to out: 2.00 fF" in printed
    assert "out, all wiring: 6.0 fF" in printed


def test_floating_metal_is_found():
    assert couplings.floating(CELL, "amp") == []
    stray = CELL.replace(".ends amp", "Cw4 in stray 1e-16\nCw5 stray vss 2e-16\n.ends amp")
    assert couplings.floating(stray, "amp") == ["stray"]


def test_floating_reads_continued_device_lines():
    continued = CELL.replace("X0 out in vss vss", "X0 out in\n+ vss vss").replace(".ends amp", "Cw4 mid vss 1e-16\n.ends amp")
    assert couplings.floating(continued, "amp") == ["mid"]
    moved = CELL.replace("X0 out in vss vss", "X0 out mid\n+ vss vss").replace(".ends amp", "Cw4 mid vss 1e-16\n.ends amp")
    assert couplings.floating(moved, "amp") == []


def test_floating_refuses_a_garbled_device():
    with pytest.raises(CouplingError):
        couplings.floating(CELL.replace("X0 out in vss vss sky130_fd_pr__nfet_01v8", "X0 w=2"), "amp")


def test_floating_command_fails_on_stray_metal(tmp_path, capsys):
    path = tmp_path / "amp.spice"
    path.write_text(CELL.replace(".ends amp", "Cw4 in stray 1e-16\n.ends amp"))
    assert couplings.main([str(path), "amp", "--floating"]) == 1
    assert "stray" in capsys.readouterr().out
    path.write_text(CELL)
    assert couplings.main([str(path), "amp", "--floating"]) == 0
