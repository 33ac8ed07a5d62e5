import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

CELL = """* extracted
.subckt amp vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.1 as=0.1 ps=1.1 w=2 l=1
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.3 ps=3.1 w=2 l=1
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.1 as=0.1 ps=1.1 w=2 l=2
X3 out vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1 l=1
X4 out vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 out vss 1.5e-15
.ends amp
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_summed_junctions():
    text, before, after = merge_fingers.merge(CELL, "amp")
    assert (before, after) == (4, 3)
    first = devices(text)[0].split()
    assert first[1:6] == ["out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    values = dict(item.split("=") for item in first[6:])
    assert float(values["w"]) == 2
    assert float(values["m"]) == 2
    assert float(values["mult"]) == 2
    # X1 is flipped: its 0.3 um2 and 3.1 um belong to out, as X0's 0.2 um2 and 2.1 um do
    assert float(values["ad"]) == pytest.approx(0.25)
    assert float(values["as"]) == pytest.approx(0.1)
    assert float(values["pd"]) == pytest.approx(2.6)
    assert float(values["ps"]) == pytest.approx(1.1)


def test_other_lengths_gates_and_lines_stay_apart():
    text, _, _ = merge_fingers.merge(CELL, "amp")
    lines = devices(text)
    assert any(" l=2 " in line and line.endswith(" m=1 mult=1") for line in lines)
    assert any(line.split()[2] == "vdd" and "pfet" in line for line in lines)
    assert "X4 out vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7" in text
    assert "Cw0 out vss 1.5e-15" in text
    assert text.rstrip().endswith(".ends amp")


def test_a_missing_cell_or_size_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge(CELL, "other")
    with pytest.raises(MergeError):
        merge_fingers.merge(CELL.replace(" w=1 l=1", " l=1"), "amp")
    with pytest.raises(MergeError):
        merge_fingers.merge(CELL.replace("ad=0.2 pd=2.1 as=0.2", "ad=x pd=2.1 as=0.2"), "amp")
    with pytest.raises(MergeError):
        merge_fingers.merge(CELL.replace(".ends amp\n", ""), "amp")
    with pytest.raises(MergeError):
        merge_fingers.merge(CELL.replace("X3 out vdd vdd vdd sky130", "X3 out vdd vdd sky130"), "amp")


def test_the_command_fails_on_a_missing_file(tmp_path):
    assert merge_fingers.main(["amp", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
