"""Offset of the first integrator before and after trim, for one corner and mismatch sample."""
import os
import re
import subprocess
import sys

import measure
import runner
from runner import BenchError, figure

sys.path.insert(0, str(runner.ROOT / "tester"))
import trim  # noqa: E402

STEP = 25e-9
# 0.4 step, so that a step up to 20 % off 25 nA at the input still leaves the neighbour no better
NEIGHBOUR_BOUND = 10e-9
SETTLE_PERIODS = 4
MEASURED_PERIODS = 8
TRIM_CONDITIONS = (27.0, 1.8, 1.8)
PROMPT = re.compile(r"^ngspice \d+ -> ")


def failed(line):
    """True for a line of the ngspice session that reports an error."""
    text = PROMPT.sub("", line.strip()).lower()
    return (text.startswith("error") or "timestep too small" in text or "simulation interrupted" in text
            or "no circuit loaded" in text or "too few parameters" in text)


class Session:
    """One interactive ngspice session, driven line by line through its pipe mode."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def send(self, *commands):
        self.count += 1
        marker = f"end of step {self.count}"
        for command in commands + (f"echo {marker}",):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise BenchError("ngspice stopped before the end of a step")
        bad = [line.strip() for line in lines if failed(line)]
        if bad:
            raise BenchError("; ".join(bad[:3]))
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def offset(session, folder, code, temperature, vdda, vddd, name):
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * runner.PERIOD + 10e-9
    data = folder / f"{name}.dat"
    session.send(
        f"alterparam trim_code={code}",
        f"alterparam vdd={vdda}",
        f"alterparam vddd={vddd}",
        "reset",
        f"option temp={temperature}",
        f"tran 2n {stop} 0 20n",
        f"wrdata {data.name} i(vcopyp) i(vcopyn)",
    )
    times, into_p, into_n = runner.read_columns(data, 2)
    # the sources feed the copy sinks, so their currents are minus the copies'
    copy = [n - p for p, n in zip(into_p, into_n)]
    # the copy of cell b is read in p1, and the dac state repeats every second period
    periods = list(range(SETTLE_PERIODS, SETTLE_PERIODS + MEASURED_PERIODS, 2))
    when = [10e-9 + k * runner.PERIOD + runner.PERIOD / 2 - 15e-9 for k in periods]
    held = [8 * value for value in measure.values_at(times, copy, when)]
    return measure.input_offset(periods, held)


def search(measure_at):
    """Offsets of the codes tried at the trim conditions, from code 0 to the nearest code and one beyond."""
    tried = {0: measure_at(0)}
    code = max(-16, min(15, round(-tried[0] / STEP)))
    if code not in tried:
        tried[code] = measure_at(code)
    # the code one step further can only do better when the residual is near half a step
    if abs(tried[code]) <= NEIGHBOUR_BOUND:
        return tried
    neighbour = code - (1 if tried[code] > 0 else -1)
    if -16 <= neighbour <= 15 and neighbour not in tried:
        tried[neighbour] = measure_at(neighbour)
    return tried


def seen_step(tried, best):
    """Trim step at the input from the search, or the nominal step when code 0 won."""
    if best == 0:
        return STEP
    return (tried[best] - tried[0]) / best


def tester_run(folder, offset, step):
    """Code the tester writes for the model with this offset and step, and the model's residual, in nA."""
    words = trim.model_words(folder / "tester_untrimmed", offset * 1e9, step * 1e9)
    _, code = trim.procedure(words)
    words = trim.model_words(folder / "tester_trimmed", offset * 1e9, step * 1e9, code)
    return code, trim.offset_na(trim.mean_word(words))


def body():
    temperature = float(runner.setting("TEMP"))
    vdda = float(runner.setting("VDD"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdda))
    folder = runner.work_dir()
    deck = folder / "offset_trim.sp"
    deck.write_text(
        runner.deck_head("first integrator offset and trim")
        + ".param trim_code=0 input_ua=0\n"
        + f".include {runner.ROOT / 'benches' / 'offset_bench.sp'}\n"
        + ".options klu reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear\n"
        + ".save i(vcopyp) i(vcopyn)\n"
        + ".end\n")
    # one session for the search and the measurement, so the mismatch sample stays the same
    session = Session(deck, folder / "offset_trim.ngspice.log")
    try:
        session.send("set wr_singlescale")
        trim_at = TRIM_CONDITIONS
        tried = search(lambda code: offset(
            session, folder, code, *trim_at, "untrimmed_27c" if code == 0 else f"code_{code}_27c"))
        untrimmed_27 = tried[0]
        best = min(tried, key=lambda key: abs(tried[key]))
        own = (temperature, vdda, vddd)
        if own == trim_at:
            untrimmed, trimmed = untrimmed_27, tried[best]
        else:
            untrimmed = offset(session, folder, 0, *own, "untrimmed")
            trimmed = offset(session, folder, best, *own, "trimmed")
    finally:
        session.close()
    figure("untrimmed_na", untrimmed * 1e9, 4)
    figure("trimmed_na", abs(trimmed) * 1e9, 4)
    figure("trimmed_signed_na", trimmed * 1e9, 4)
    figure("untrimmed_27c_na", untrimmed_27 * 1e9, 4)
    figure("trim_code", best)

    # tester procedure on the model, every parameter ideal but the offset and the trim step
    try:
        code, residual = tester_run(folder, untrimmed_27, seen_step(tried, best))
    except trim.OutOfRange as problem:
        # a refusal is the tester's own verdict on this sample, so it is printed and does not void the rows
        print(f"tester refused: {problem}", file=sys.stderr)
        figure("tester_agrees", 0)
        return
    except (trim.TrimError, trim.simulate.ModelError) as problem:
        raise BenchError(f"tester procedure on the model: {problem}")
    figure("tester_code", code)
    figure("tester_residual_na", residual, 4)
    figure("tester_agrees", int(code == best))


if __name__ == "__main__":
    runner.main(body)
