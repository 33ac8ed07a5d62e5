import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset_trim  # noqa: E402


def test_session_errors_are_caught_with_and_without_a_prompt():
    for line in ("Error: no such vector i(vcopyp)",
                 "ngspice 163 -> Error: no circuit loaded",
                 "Too few parameters for subcircuit type \"trim_dac\" (instance: xxtrim)",
                 "    Simulation interrupted due to error!",
                 "Warning: No circuit loaded!",
                 "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06"):
        assert offset_trim.failed(line), line


def test_ordinary_session_lines_pass():
    for line in ("ngspice 158 -> echo end of step 1",
                 "end of step 1",
                 "option SCALE: Scale is set to 1e-06 for instance and model parameters",
                 "Note: Starting dynamic gmin stepping",
                 "ngspice 159 -> alterparam trim_code=0"):
        assert not offset_trim.failed(line), line
