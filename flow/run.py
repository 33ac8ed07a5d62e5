#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
RESULTS = "results/sky130hd/sinc3_decimator/base"
REPORTS = "reports/sky130hd/sinc3_decimator/base"
RC_RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/openlane"
# each timing corner with the kit's RC rules for its wires: max with the slow libraries, min with the fast
CORNERS = {
    "slow": "rules.openrcx.sky130A.max.calibre",
    "slow_cold": "rules.openrcx.sky130A.max.calibre",
    "fast": "rules.openrcx.sky130A.min.calibre",
}
CORES = 2

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# one session a corner, with only that corner's Liberty and RC rules; the SDC measures the clock's
# mean arrival when it is read, so the parasitics come first and are read again after its set_load
CHECK_TCL = """\
set results $::env(RESULTS_DIR)
set check $::env(FINAL_CHECK)
if {$check eq "antennas"} {
  read_db $results/6_final.odb
  check_antennas
} else {
  foreach lib $::env([string toupper $check]_LIB_FILES) {
    read_liberty $lib
  }
  read_db $results/6_final.odb
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(FINAL_RC_RULES)
  set spef $results/final_$check.spef
  write_spef $spef
  read_spef $spef
  set ::clock_tree_built 1
  read_sdc $::env(FINAL_SDC)
  set_propagated_clock [all_clocks]
  read_spef $spef
  report_units
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_checks -path_delay min -digits 4 -fields {input_pin}
  report_checks -path_delay max -digits 4
}
"""


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def only_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def parse_slacks(text):
    """Setup and hold slack in ns from report_units and report_worst_slack."""
    unit = only_match(r"^\s*time\s+(\S+)\s*$", text, "time unit")
    if unit != "1ns":
        raise FlowError(f"time unit is {unit}, not 1ns")
    setup = only_match(rf"^worst slack max ({NUMBER})\s*$", text, "setup slack")
    hold = only_match(rf"^worst slack min ({NUMBER})\s*$", text, "hold slack")
    return float(setup), float(hold)


def count_route_violations(text):
    count = len(re.findall(r"^violation type: \S", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowError("route DRC report holds no violation entry that can be read")
    if count and count != len(re.findall(r"^\s+bbox = ", text, re.MULTILINE)):
        raise FlowError("route DRC report has entries without a bbox")
    return count


def count_antenna_violations(text):
    return int(only_match(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna check"))


def worst(slacks):
    """Worst setup and hold slack over every corner."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


def make(work, log, *targets, env):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-20:]
        raise FlowError(f"{' '.join(targets) or 'flow'} failed (exit {result.returncode}), log {log}:\n"
                        + "\n".join(tail))
    return read_text(log)


def check_tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow's Makefile")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for rules in sorted(set(CORNERS.values())):
        if not (RC_RULES / rules).is_file():
            raise FlowError(f"the RC rules {RC_RULES / rules} are missing")


def run(folder):
    check_tools()
    work = Path(folder).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", FINAL_SDC=str(SDC))

    start = time.monotonic()
    make(work, work / "flow.log", env=env)
    flow_seconds = time.monotonic() - start

    script = work / "final_checks.tcl"
    script.write_text(CHECK_TCL)
    slacks = {}
    for corner, rules in CORNERS.items():
        env["FINAL_CHECK"] = corner
        env["FINAL_RC_RULES"] = str(RC_RULES / rules)
        text = make(work, work / f"timing_{corner}.log", "run", f"RUN_SCRIPT={script}",
                    f"RUN_LOG_NAME_STEM=timing_{corner}", env=env)
        slacks[corner] = parse_slacks(text)
        print(f"{corner} ({rules}): setup slack {slacks[corner][0]:.4f} ns, "
              f"hold slack {slacks[corner][1]:.4f} ns")
    env["FINAL_CHECK"] = "antennas"
    text = make(work, work / "antennas.log", "run", f"RUN_SCRIPT={script}",
                "RUN_LOG_NAME_STEM=antennas", env=env)
    antennas = count_antenna_violations(text)
    route = count_route_violations(read_text(work / REPORTS / "5_route_drc.rpt"))
    print(f"route DRC violations {route}, antenna violations {antennas}")
    for name in ("6_final.odb", "6_final.gds"):
        if not (work / RESULTS / name).is_file():
            raise FlowError(f"the flow left no {name}")

    setup, hold = worst(slacks)
    print(f"flow wall time {flow_seconds:.0f} s on {CORES} cores, with the final checks "
          f"{time.monotonic() - start:.0f} s")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {route + antennas}")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("usage: flow/run.py WORK_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        run(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
