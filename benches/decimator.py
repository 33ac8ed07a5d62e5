"""Every word of the sinc3 decimator against the reference, and its reset test, in Icarus."""
import random
import re
import subprocess
import sys
from pathlib import Path

import runner
from runner import BenchError, figure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import simulate  # noqa: E402
import sinc3_reference as reference  # noqa: E402

RATIO = reference.RATIO
RTL = ROOT / "rtl" / "sinc3_decimator.sv"
SEED = 1

# model runs, input in A
DC_LEVELS = (-10e-6, -7.5e-6, -5e-6, -2.5e-6, -0.1e-6, 0.0, 0.1e-6, 2.5e-6, 5e-6, 7.5e-6, 10e-6)
SINE_A = 5e-6
SINE_HZ = 500.0
MODEL_WORDS = 24
SINE_WORDS = 40

# file-fed runs
FILE_WORDS = 12
GAPPED_STROBE = "10"
IRREGULAR_STROBE = "1101001"

# reset test, bits before and after the second reset
RESET_FIRST = 3 * RATIO + 100
RESET_SECOND = 4 * RATIO + 10


def compile_bench(top, work):
    image = work / f"{top}.vvp"
    command = [simulate.tool("iverilog"), "-g2012", "-I", str(ROOT / "tb"), "-s", top, "-o", str(image),
               str(RTL), str(ROOT / "tb" / f"{top}.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {done.stderr.strip()[:500]}")
    return image


def run_bench(image, folder, plusargs, summary):
    """One vvp run; returns the numbers of its summary line."""
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([simulate.tool("vvp"), "-n", str(image)] + plusargs,
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or "$finish called" not in log or re.search(r"(?i)\b(error|fatal)\b", log):
        raise BenchError(f"{image.stem} failed in {folder}: {log.strip()[-500:]}")
    found = re.search(summary, log, re.M)
    if found is None:
        raise BenchError(f"{image.stem} printed no summary in {folder}")
    return [int(value) for value in found.groups()]


def model_cases():
    cases = [(f"dc_{level * 1e6:+.1f}ua", level, 0.0, MODEL_WORDS) for level in DC_LEVELS]
    cases.append(("sine_-6dbfs", 0.0, SINE_A, SINE_WORDS))
    return cases


def check_model(work):
    failures, streams = 0, {}
    for name, dc_a, sine_a, count in model_cases():
        # the model's testbench stops one clock after its last bit, before that bit's word is
        # registered, so the run takes one bit more than the words need
        result = simulate.run(work / "model" / name, dc_a=dc_a, sine_a=sine_a, sine_hz=SINE_HZ,
                              periods=count * RATIO + 1, seed=SEED)
        bits = result.bits[:count * RATIO]
        expected = reference.words(bits)
        missed = reference.mismatches(expected, result.words)
        print(f"model {name}: {len(result.words)} of {len(expected)} words, {missed} failures, "
              f"bit mean {sum(bits) / len(bits):.4f}")
        failures += missed
        streams[name] = bits
    return failures, streams


def check_file(image, work, name, bits, strobe):
    folder = work / "file" / name
    folder.mkdir(parents=True, exist_ok=True)
    reference.write_bits(folder / "bits.txt", bits)
    fed, written, strobe_errors = run_bench(
        image, folder, ["+bits=bits.txt", "+words=words.txt", f"+strobe={strobe}"],
        r"^decimator_tb: (\d+) bits, (\d+) words, (\d+) strobe errors$")
    if fed != len(bits):
        raise BenchError(f"decimator_tb fed {fed} of the {len(bits)} bits of {name}")
    words = reference.read_words(folder / "words.txt")
    if len(words) != written:
        raise BenchError(f"decimator_tb counted {written} words of {name} and wrote {len(words)}")
    missed = reference.mismatches(reference.words(bits), words) + strobe_errors
    print(f"file {name}, strobe {strobe}: {len(words)} words, {strobe_errors} strobe errors, {missed} failures")
    return missed


def check_reset(image, work, bits):
    folder = work / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    reference.write_bits(folder / "bits.txt", bits)
    checked, unknown, written = run_bench(
        image, folder, ["+bits=bits.txt", "+words=words.txt", f"+first={RESET_FIRST}"],
        r"^decimator_reset_tb: (\d+) clocks checked, (\d+) unknown outputs, (\d+) words$")
    if checked < len(bits):
        raise BenchError(f"decimator_reset_tb checked {checked} clocks for {len(bits)} bits")

    words_path = folder / "words.txt"
    if not words_path.is_file():
        raise BenchError(f"{words_path} is missing")
    lines = words_path.read_text().splitlines()
    segments = {1: [], 2: []}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("1", "2") or not re.fullmatch(r"-?\d+", fields[1]):
            raise BenchError(f"{words_path} line {number} is not a segment and a word: {line!r}")
        segments[int(fields[0])].append(int(fields[1]))
    if len(lines) != written:
        raise BenchError(f"decimator_reset_tb counted {written} words and wrote {len(lines)}")

    # each reset starts the stream afresh from a zero prehistory
    missed = (reference.mismatches(reference.words(bits[:RESET_FIRST]), segments[1])
              + reference.mismatches(reference.words(bits[RESET_FIRST:]), segments[2]))
    print(f"reset test: {checked} clocks checked, {unknown} unknown outputs, {written} words, {missed} failures")
    return unknown, missed


def body():
    work = runner.work_dir()
    draw = random.Random(SEED)
    file_image = compile_bench("decimator_tb", work)
    reset_image = compile_bench("decimator_reset_tb", work)

    failures, streams = check_model(work)

    count = FILE_WORDS * RATIO
    files = [
        ("all_ones", [1] * count, "1"),
        ("all_zeros", [0] * count, "1"),
        ("sine_gapped", streams["sine_-6dbfs"], GAPPED_STROBE),
        ("random_irregular", [draw.randint(0, 1) for _ in range(count + 37)], IRREGULAR_STROBE),
    ]
    for name, bits, strobe in files:
        failures += check_file(file_image, work, name, bits, strobe)

    unknown, missed = check_reset(reset_image, work,
                                  [draw.randint(0, 1) for _ in range(RESET_FIRST + RESET_SECOND)])
    failures += missed

    figure("failures", failures)
    figure("unknown_outputs", unknown)


def guarded():
    try:
        body()
    except (simulate.ModelError, reference.StreamError, OSError) as problem:
        raise BenchError(str(problem))


if __name__ == "__main__":
    runner.main(guarded)
