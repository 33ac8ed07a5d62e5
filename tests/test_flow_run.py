import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return flow_run.read_text(CASES / name)


def test_slacks_of_a_known_report():
    assert flow_run.parse_slacks(case("flow_timing_slow.log")) == (749.9615, 0.8149)


def test_negative_hold_slack_keeps_its_sign():
    assert flow_run.parse_slacks(case("flow_timing_negative.log")) == (772.9954, -0.0312)


def test_unconstrained_report_fails():
    with pytest.raises(flow_run.FlowError, match="setup slack"):
        flow_run.parse_slacks(case("flow_timing_garbled.log"))


def test_report_in_picoseconds_fails():
    text = case("flow_timing_slow.log").replace(" time 1ns", " time 1ps")
    with pytest.raises(flow_run.FlowError, match="time unit"):
        flow_run.parse_slacks(text)


def test_report_without_hold_fails():
    text = case("flow_timing_slow.log").replace("worst slack min 0.8149\n", "")
    with pytest.raises(flow_run.FlowError, match="hold slack"):
        flow_run.parse_slacks(text)


def test_route_violations_are_counted():
    assert flow_run.count_route_violations(case("flow_route_drc.rpt")) == 3


def test_empty_route_report_is_clean():
    assert flow_run.count_route_violations("") == 0


def test_cut_route_report_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.count_route_violations(case("flow_route_drc_garbled.rpt"))


def test_route_report_of_other_text_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.count_route_violations(case("flow_antennas.log"))


def test_missing_report_fails():
    with pytest.raises(flow_run.FlowError, match="cannot read"):
        flow_run.read_text(CASES / "flow_no_such_report.rpt")


def test_antenna_nets_are_counted():
    assert flow_run.count_antenna_violations(case("flow_antennas.log")) == 2


def test_antenna_log_without_net_count_fails():
    with pytest.raises(flow_run.FlowError, match="antenna"):
        flow_run.count_antenna_violations(case("flow_antennas_garbled.log"))


def test_worst_of_every_corner_in_any_order():
    slow, slow_cold, fast = (749.96, 0.81), (748.10, 0.62), (772.99, 0.20)
    assert flow_run.worst({"slow": slow, "slow_cold": slow_cold, "fast": fast}) == (748.10, 0.20)
    assert flow_run.worst({"slow": fast, "slow_cold": slow, "fast": slow_cold}) == (748.10, 0.20)
    assert flow_run.worst({"slow": slow_cold, "slow_cold": fast, "fast": slow}) == (748.10, 0.20)
    assert flow_run.worst({"slow": (5.0, -0.3), "slow_cold": (6.0, 0.1), "fast": (-1.0, 0.4)}) == (-1.0, -0.3)


def test_worst_needs_every_corner():
    with pytest.raises(flow_run.FlowError, match="fast"):
        flow_run.worst({"slow": (749.96, 0.81), "slow_cold": (748.10, 0.62)})
    with pytest.raises(flow_run.FlowError, match="slow_cold"):
        flow_run.worst({"slow": (749.96, 0.81), "fast": (772.99, 0.20)})


def test_slow_corners_take_max_rc_and_the_fast_one_min():
    assert set(flow_run.CORNERS) == {"slow", "slow_cold", "fast"}
    assert flow_run.CORNERS["slow"].endswith(".max.calibre")
    assert flow_run.CORNERS["slow_cold"].endswith(".max.calibre")
    assert flow_run.CORNERS["fast"].endswith(".min.calibre")


def test_no_work_folder_is_a_usage_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_run.main(["run.py"]) == 2


def test_report_with_extraction_and_paths_reads_its_own_slacks():
    assert flow_run.parse_slacks(case("flow_timing_fast_paths.log")) == (773.4288, 0.2151)


def test_missing_rc_rules_fail_before_the_flow(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_run, "RC_RULES", tmp_path)
    monkeypatch.setattr(flow_run.shutil, "which", lambda tool: "/bin/" + tool)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    with pytest.raises(flow_run.FlowError, match="RC rules"):
        flow_run.check_tools()
    for rules in set(flow_run.CORNERS.values()):
        (tmp_path / rules).write_text("")
    flow_run.check_tools()
