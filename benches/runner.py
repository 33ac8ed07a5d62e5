import os
import subprocess
import sys
import time
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 1.024e6


class BenchError(RuntimeError):
    pass


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name} is not set; run the bench through signoff")
    return value


def work_dir():
    folder = Path(setting("DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def deck_head(title):
    header = setting("HEADER")
    netlist = setting("NETLIST")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    return (
        f"{title}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {ROOT / 'cells' / 'modulator.sp'}\n"
    )


def run_ngspice(deck_path, log_path):
    """Run one ngspice session in batch mode; any error in its log is a failure."""
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", Path(deck_path).name],
            cwd=Path(deck_path).parent,
            stdout=log,
            stderr=subprocess.STDOUT,
        )
    elapsed = time.monotonic() - start
    text = Path(log_path).read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {deck_path}: {detail}")
    return elapsed, text


def read_columns(path, count):
    """Columns of an ngspice wrdata file written with wr_singlescale: time then count vectors."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count + 1:
            raise BenchError(f"{path} line {number} has {len(fields)} fields, {count + 1} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric")
    if not rows:
        raise BenchError(f"{path} holds no data")
    return [list(column) for column in zip(*rows)]


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def main(body):
    try:
        body()
    except (BenchError, measure.MeasureError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
