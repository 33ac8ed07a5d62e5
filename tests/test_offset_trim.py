import sys
from pathlib import Path

import pytest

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


def linear(offset, step):
    calls = []

    def measure_at(code):
        calls.append(code)
        return offset + code * step
    return measure_at, calls


def test_search_lands_on_the_code_that_cancels_the_offset():
    measure_at, calls = linear(-103e-9, 25e-9)
    tried = offset_trim.search(measure_at)
    assert calls == [0, 4]
    assert min(tried, key=lambda code: abs(tried[code])) == 4
    measure_at, calls = linear(103e-9, 25e-9)
    tried = offset_trim.search(measure_at)
    assert calls == [0, -4]


def test_search_tries_the_neighbour_near_half_a_step():
    # steps 20 % short: code 4 leaves -12 nA and code 5 leaves +8 nA
    measure_at, calls = linear(-92e-9, 20e-9)
    tried = offset_trim.search(measure_at)
    assert calls == [0, 4, 5]
    assert min(tried, key=lambda code: abs(tried[code])) == 5
    measure_at, calls = linear(92e-9, 20e-9)
    tried = offset_trim.search(measure_at)
    assert calls == [0, -4, -5]


def test_search_stops_at_the_ends_of_the_code():
    measure_at, calls = linear(-500e-9, 25e-9)
    tried = offset_trim.search(measure_at)
    assert calls == [0, 15]
    measure_at, calls = linear(500e-9, 25e-9)
    tried = offset_trim.search(measure_at)
    assert calls == [0, -16]


def test_seen_step_is_the_change_over_the_code_in_both_signs():
    assert offset_trim.seen_step({0: 103e-9, -4: 7e-9}, -4) == pytest.approx(24e-9)
    assert offset_trim.seen_step({0: -103e-9, 4: -3e-9, 5: 22e-9}, 5) == pytest.approx(25e-9)
    assert offset_trim.seen_step({0: 4e-9}, 0) == offset_trim.STEP
