import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import transfer  # noqa: E402

SCHEMATIC = """* cells
.subckt comparator vdda vddd vss inp inn p2 p2a d db nb
xcross_low_inp inp inn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
xcross_low_inn inn inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
.ends
.subckt other a b
xcross_low_inp a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""

# a drawn comparator as an extraction names it: the same nets, devices by position
EXTRACTED = """.subckt comparator vdda vddd vss inp inn p2 p2a d db nb
X0 inp inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 inn inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
"""


def test_the_shifted_device_is_found_in_its_own_subcircuit_only():
    assert transfer.holds_schematic_device(SCHEMATIC, "comparator", "xcross_low_inp")
    assert transfer.holds_schematic_device(SCHEMATIC.upper(), "comparator", "xcross_low_inp")
    # the device under the same name in another subcircuit does not count
    assert not transfer.holds_schematic_device(SCHEMATIC.replace("xcross_low_inp inp", "xcross_other inp"),
                                               "comparator", "xcross_low_inp")


def test_an_extracted_comparator_or_none_holds_no_schematic_device():
    assert not transfer.holds_schematic_device(EXTRACTED, "comparator", "xcross_low_inp")
    assert not transfer.holds_schematic_device("", "comparator", "xcross_low_inp")
