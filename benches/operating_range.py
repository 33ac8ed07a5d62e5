"""Whole-modulator DC transfer with another reference current or clock frequency, from a supply ramp."""
import os

import measure
import runner
from runner import BenchError, figure

PERIODS = 160
RAMP = 500e-9
CLOCK_DELAY = 10e-9
NOMINAL_IREF_UA = 10.0
NOMINAL_CLOCK_HZ = 1.024e6
BENCH = runner.ROOT / "benches" / "modulator_bench.sp"
IREF_LINE = "iref refsupply iref 10u"
CLOCK_TEXT = "{0.5/1.024meg-1n} {1/1.024meg}"


def bench_circuit(text, iref_ua, clock_hz):
    """The whole-modulator testbench with its reference current and clock frequency replaced."""
    for wanted in (IREF_LINE, CLOCK_TEXT):
        if text.count(wanted) != 1:
            raise BenchError(f"the modulator testbench holds {text.count(wanted)} copies of {wanted!r}, not one")
    if iref_ua <= 0 or clock_hz <= 0:
        raise BenchError("the reference current and the clock must be positive")
    text = text.replace(IREF_LINE, f"iref refsupply iref {iref_ua:.10g}u")
    return text.replace(CLOCK_TEXT, f"{{0.5/{clock_hz:.10g}-1n}} {{1/{clock_hz:.10g}}}")


def scaled_error_pct(mean, input_fs, iref_ua):
    """DC error in % of a full scale that follows iref, as the dac levels do (10 uA at 10 uA)."""
    if iref_ua <= 0:
        raise BenchError("the reference current must be positive")
    return measure.error_pct(mean, input_fs * NOMINAL_IREF_UA / iref_ua)


def sample_times(clock_hz, periods):
    """Middle of p1 in each period: a quarter period after each clock rise."""
    period = 1 / clock_hz
    return [CLOCK_DELAY + k * period + period / 4 for k in range(periods)]


def build_deck(folder, input_fs, iref_ua, clock_hz, periods):
    stop = periods / clock_hz + CLOCK_DELAY
    deck = runner.deck_head("modulator dc transfer at another reference current or clock")
    deck += (
        f".param input_fs={input_fs} sine_fs=0 sine_hz=1000 trim_code=0 ramp={RAMP} source_ohm=1e6\n"
        + bench_circuit(BENCH.read_text(), iref_ua, clock_hz)
        # the transfer bench's settings
        + ".options klu reltol=2e-4 abstol=1e-11 vntol=1e-7\n"
        ".control\n"
        "save v(dout)\n"
        f"tran 2n {stop:.10g} 0 20n\n"
        "set wr_singlescale\n"
        "wrdata range.dat v(dout)\n"
        ".endc\n"
        ".end\n"
    )
    path = folder / "range.sp"
    path.write_text(deck)
    return path, stop


def number(name, default):
    text = os.environ.get(f"SIGNOFF_{name}", default)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} is {text!r}, not a number")


def body():
    input_fs = number("INPUT_FS", "0.5")
    iref_ua = number("IREF_UA", str(NOMINAL_IREF_UA))
    clock_hz = number("CLOCK_HZ", str(NOMINAL_CLOCK_HZ))
    if abs(input_fs) > 1:
        raise BenchError(f"input_fs {input_fs} is past full scale")
    folder = runner.work_dir()
    deck, stop = build_deck(folder, input_fs, iref_ua, clock_hz, PERIODS)
    elapsed, _ = runner.run_ngspice(deck, folder / "range.ngspice.log")
    times, dout = runner.read_columns(folder / "range.dat", 1)
    if times[-1] < stop * 0.999:
        raise BenchError(f"the run ended at {times[-1]:.4g} s, before {stop:.4g} s")
    bits = measure.bits_at(times, dout, sample_times(clock_hz, PERIODS), 0.9)
    mean = measure.triangular_mean(bits)
    figure("seconds_per_period", elapsed / PERIODS)
    figure("iref_ua", iref_ua)
    figure("clock_hz", clock_hz)
    figure("input_fs", input_fs)
    figure("bit_mean", mean)
    figure("error_pct", measure.error_pct(mean, input_fs))
    figure("scaled_error_pct", scaled_error_pct(mean, input_fs, iref_ua))
    print("bit stream: " + "".join(str(bit) for bit in bits))


if __name__ == "__main__":
    runner.main(body)
