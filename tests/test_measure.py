import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


# triangular mean

def test_weights_rise_and_fall():
    weights = measure.triangular_weights(128)
    assert weights[:3] == [1, 2, 3]
    assert weights[62:66] == [63, 64, 64, 63]
    assert weights[-1] == 1
    assert sum(weights) == 2 * 64 * 65 // 2


def test_mean_of_constant_streams():
    assert measure.triangular_mean([1] * 160) == 1.0
    assert measure.triangular_mean([0] * 160) == -1.0


def test_mean_of_a_known_pattern():
    # seven ones in ten gives d = +1 seven times and -1 three times: 0.4 in the mean
    bits = ([1, 1, 0, 1, 1, 1, 0, 1, 1, 0] * 17)[:160]
    assert measure.triangular_mean(bits) == pytest.approx(0.4, abs=0.01)


def test_mean_ignores_the_first_32_bits():
    bits = [0] * 32 + [1] * 128
    assert measure.triangular_mean(bits) == 1.0


def test_mean_weights_the_middle():
    # a single 0 in the middle of the window costs more than one at its edge
    middle = [1] * 160
    middle[32 + 64] = 0
    edge = [1] * 160
    edge[32] = 0
    assert measure.triangular_mean(middle) < measure.triangular_mean(edge)


def test_mean_rejects_a_short_record():
    with pytest.raises(measure.MeasureError):
        measure.triangular_mean([1] * 159)


def test_mean_rejects_a_garbled_bit():
    bits = [1] * 160
    bits[40] = 0.5
    with pytest.raises(measure.MeasureError):
        measure.triangular_mean(bits)
    bits[40] = -1
    with pytest.raises(measure.MeasureError):
        measure.triangular_mean(bits)


# error_pct

def test_error_of_an_ideal_mean_is_zero():
    assert measure.error_pct(0.4, 0.5) == pytest.approx(0, abs=1e-12)
    assert measure.error_pct(-0.4, -0.5) == pytest.approx(0, abs=1e-12)


def test_error_is_a_magnitude_in_both_signs():
    assert measure.error_pct(0.392, 0.5) == pytest.approx(1.0)
    assert measure.error_pct(-0.392, -0.5) == pytest.approx(1.0)
    assert measure.error_pct(0.408, 0.5) == pytest.approx(1.0)


def test_a_clipped_loop_fails_the_limit():
    assert measure.error_pct(0.374, 0.5) == pytest.approx(3.25)
    assert measure.error_pct(0.374, 0.5) > 1.0


def test_a_swapped_sign_is_large():
    assert measure.error_pct(-0.4, 0.5) == pytest.approx(100.0)


def test_error_rejects_garbled_inputs():
    for mean, level in ((math.nan, 0.5), (0.4, math.nan), ("x", 0.5), (0.4, None), (1.5, 0.5)):
        with pytest.raises(measure.MeasureError):
            measure.error_pct(mean, level)


def test_error_from_bits_end_to_end():
    bits = ([1, 1, 0, 1, 1, 1, 0, 1, 1, 0] * 17)[:160]
    mean = measure.triangular_mean(bits)
    assert measure.error_pct(mean, 0.5) < 1.5
    assert measure.error_pct(mean, -0.5) > 90


# sampling a waveform

def test_bits_at_reads_the_last_point_before_each_time():
    times = [0, 1, 2, 3, 4]
    values = [0, 1.8, 1.8, 0, 1.8]
    assert measure.bits_at(times, values, [0.5, 1.5, 3.2, 4], 0.9) == [0, 1, 0, 1]


def test_bits_at_rejects_missing_data():
    with pytest.raises(measure.MeasureError):
        measure.bits_at([], [], [1], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.bits_at([0, 1], [0, 1], [2], 0.5)


# offset extraction

def test_offset_of_a_known_drift():
    # 100 nA of input offset moves cell b by -200 nA each period
    periods = list(range(10))
    held = [5e-6 - 200e-9 * k for k in periods]
    assert measure.input_offset(periods, held) == pytest.approx(100e-9)


def test_offset_sign_follows_the_drift():
    periods = list(range(10))
    assert measure.input_offset(periods, [3e-9 * k for k in periods]) == pytest.approx(-1.5e-9)
    assert measure.input_offset(periods, [-3e-9 * k for k in periods]) == pytest.approx(1.5e-9)


def test_offset_through_noise():
    generator = random.Random(7)
    periods = list(range(40))
    held = [-2 * 40e-9 * k + generator.gauss(0, 5e-9) for k in periods]
    assert measure.input_offset(periods, held) == pytest.approx(40e-9, abs=2e-9)


def test_offset_rejects_garbled_records():
    with pytest.raises(measure.MeasureError):
        measure.input_offset([0, 1], [0, 1e-9])
    with pytest.raises(measure.MeasureError):
        measure.input_offset([0, 1, 2], [0, float("nan"), 1e-9])
    with pytest.raises(measure.MeasureError):
        measure.input_offset([1, 1, 1], [0, 1e-9, 2e-9])


# band noise

def test_white_noise_in_the_band():
    # 10 pA/sqrt(Hz) over 1 Hz to 2 kHz
    frequencies = [0.5 * 1.1 ** k for k in range(120)]
    densities = [1e-22] * len(frequencies)
    assert measure.band_rms(frequencies, densities) == pytest.approx(1e-11 * math.sqrt(1999), rel=1e-6)


def test_band_edges_cut_the_spectrum():
    frequencies = [0.1, 1, 2000, 5000]
    densities = [1.0, 1.0, 1.0, 100.0]
    assert measure.band_rms(frequencies, densities) == pytest.approx(math.sqrt(1999))


def test_flicker_noise_in_the_band():
    # 1/f noise of 1e-20 A2/Hz at 1 Hz integrates to 1e-20 ln(2000) over the band
    frequencies = [10 ** (k / 20) for k in range(-20, 81)]
    densities = [1e-20 / f for f in frequencies]
    assert measure.band_rms(frequencies, densities) == pytest.approx(math.sqrt(1e-20 * math.log(2000)), rel=1e-6)


def test_band_noise_scales_with_density():
    frequencies = [1, 10, 100, 1000, 2000]
    low = measure.band_rms(frequencies, [1e-22] * 5)
    high = measure.band_rms(frequencies, [4e-22] * 5)
    assert high == pytest.approx(2 * low)


def test_band_noise_rejects_bad_spectra():
    with pytest.raises(measure.MeasureError):
        measure.band_rms([10, 100, 1000], [1, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.band_rms([1, 2000], [1, -1])
    with pytest.raises(measure.MeasureError):
        measure.band_rms([1, 2000], [1, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.band_rms([], [])


# loop gain and phase margin

def two_pole(frequency, gain=100.0, first=1e5, second=1e7):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def grid(start=1e3, stop=1e10, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (k / per_decade) for k in range(count)]


def analytic_margin(function, low=1e3, high=1e10):
    # bisection on log frequency for |T| = 1
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > 1:
            low = middle
        else:
            high = middle
    gain = function(low)
    return 180 + math.degrees(math.atan2(gain.imag, gain.real))


def test_both_injections_recover_the_loop_gain():
    # Tv and Ti of a loop with a driver of impedance zs into a load zl
    for ratio in (0.01, 1.0, 30.0):
        for frequency in (1e3, 1e6, 3e7):
            gain = two_pole(frequency)
            tv = gain * (1 + ratio) + ratio
            ti = gain * (1 + 1 / ratio) + 1 / ratio
            assert measure.loop_gain(tv, ti) == pytest.approx(gain, rel=1e-9)


def test_margin_of_a_two_pole_loop():
    frequencies = grid()
    gains = [two_pole(f) for f in frequencies]
    # gain 100, poles at 100 kHz and 10 MHz: crossover near 7.9 MHz with about 52.6 degrees
    margin = measure.phase_margin(frequencies, gains)
    assert margin == pytest.approx(analytic_margin(two_pole), abs=0.2)
    assert 50 < margin < 55


def test_margin_moves_with_the_second_pole():
    frequencies = grid()
    near = measure.phase_margin(frequencies, [two_pole(f, second=3e6) for f in frequencies])
    far = measure.phase_margin(frequencies, [two_pole(f, second=1e9) for f in frequencies])
    assert near < 35 < 80 < far


def test_margin_of_an_unstable_loop_is_negative():
    frequencies = grid()
    gains = [two_pole(f) * complex(math.cos(-2 * math.pi * f * 20e-9), math.sin(-2 * math.pi * f * 20e-9))
             for f in frequencies]
    assert measure.phase_margin(frequencies, gains) < 0


def test_margin_rejects_loops_it_cannot_judge():
    frequencies = grid()
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, [0.5 * two_pole(f) / 100 for f in frequencies])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin([1e3, 1e4], [100, 50])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin([1e3, 1e4], [100, complex(float("nan"), 0)])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin([], [])


def test_injection_deck_on_a_known_loop(tmp_path):
    import shutil
    import subprocess
    deck = Path(__file__).parent / "cases" / "known_loop.sp"
    shutil.copy(deck, tmp_path / deck.name)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    voltage = [[float(x) for x in line.split()] for line in (tmp_path / "known_v.dat").read_text().splitlines()]
    current = [[float(x) for x in line.split()] for line in (tmp_path / "known_i.dat").read_text().splitlines()]
    def known(frequency):
        s = 2j * math.pi * frequency
        load = 100e3 / (1 + s * 100e3 * 1e-12)
        return 100 / (1 + s * 1e3 * 1.5915e-9) * load / (load + 10e3)

    frequencies, gains = [], []
    for v_row, i_row in zip(voltage, current):
        frequency = v_row[0]
        tv, ti = measure.injection_ratios(complex(v_row[1], v_row[2]), complex(v_row[3], v_row[4]),
                                          complex(i_row[1], i_row[2]))
        gain = measure.loop_gain(tv, ti)
        assert gain == pytest.approx(known(frequency), rel=1e-4)
        gains.append(gain)
        frequencies.append(frequency)
    assert measure.phase_margin(frequencies, gains) == pytest.approx(analytic_margin(known), abs=0.2)


# settling

def exponential(tau, start=100e-9, end=600e-9, step=12.5e-6, offset=70e-6, points=2001):
    times = [k * end / (points - 1) for k in range(points)]
    values = [offset if t < start else offset + step * (1 - math.exp(-(t - start) / tau)) for t in times]
    return times, values


def test_settling_of_a_first_order_step():
    # to 0.1 % of the step takes ln(1000) = 6.91 time constants
    times, values = exponential(20e-9)
    assert measure.settle_time(times, values, 100e-9, 600e-9) == pytest.approx(6.908 * 20e-9, rel=0.02)


def test_settling_scales_with_the_time_constant_and_either_sign():
    times, slow = exponential(40e-9)
    _, falling = exponential(40e-9, step=-12.5e-6)
    assert measure.settle_time(times, slow, 100e-9, 600e-9) == pytest.approx(2 * 6.908 * 20e-9, rel=0.02)
    assert measure.settle_time(times, falling, 100e-9, 600e-9) == pytest.approx(2 * 6.908 * 20e-9, rel=0.02)


def test_settling_catches_a_late_ring():
    times, values = exponential(10e-9)
    values = [v + (30e-9 if 400e-9 < t < 410e-9 else 0) for t, v in zip(times, values)]
    assert measure.settle_time(times, values, 100e-9, 600e-9) > 300e-9


def test_settling_rejects_bad_windows_and_records():
    times, values = exponential(20e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 600e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 100e-9, 700e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [70e-6] * len(times), 100e-9, 600e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 100e-9, 150e-9)


def test_sampled_noise_of_a_known_gate_variance():
    # 1 pF of kT/C at 300 K is 64.4 uV; 1250 ohm of gate voltage per input current makes 51.5 nA,
    # and sqrt(2000/1.024e6) = 1/22.6
    variance = 1.380649e-23 * 300 / 1e-12
    value = measure.sampled_input_rms(variance, 1250.0)
    assert value == pytest.approx(math.sqrt(variance) / 1250.0 / math.sqrt(512), rel=1e-9)
    assert 2.2e-9 < value < 2.4e-9


def test_sampled_noise_scales_and_rejects_bad_inputs():
    assert measure.sampled_input_rms(4e-9, 1000.0) == pytest.approx(2 * measure.sampled_input_rms(1e-9, 1000.0))
    assert measure.sampled_input_rms(1e-9, 500.0) == pytest.approx(2 * measure.sampled_input_rms(1e-9, 1000.0))
    for variance, ohm in ((-1e-9, 1e3), (1e-9, 0), (float("nan"), 1e3), ("x", 1e3)):
        with pytest.raises(measure.MeasureError):
            measure.sampled_input_rms(variance, ohm)


def log_grid(low, high, per_decade=20):
    count = round(per_decade * math.log10(high / low))
    return [low * (high / low) ** (k / count) for k in range(count + 1)]


def test_held_variance_of_white_noise_is_its_integral():
    frequencies = log_grid(1, 1e10)
    variance = measure.sampled_variance(frequencies, [1e-18] * len(frequencies))
    # odd harmonics of 1.024 MHz up to 10 GHz, each for a strip of 2.048 MHz
    assert variance == pytest.approx(1e-18 * 1e10, rel=2e-3)


def test_held_variance_of_a_single_pole():
    # 1e-18 V2/Hz through a pole at 50 MHz holds 1e-18 x pi/2 x 50 MHz
    frequencies = log_grid(1, 1e11, 40)
    densities = [1e-18 / (1 + (f / 50e6) ** 2) for f in frequencies]
    assert measure.sampled_variance(frequencies, densities) == pytest.approx(1e-18 * math.pi / 2 * 50e6, rel=0.03)


def test_noise_well_below_the_clock_cancels():
    # flicker that ends at 10 kHz leaves nothing, though its plain integral is large
    frequencies = log_grid(1, 1e10)
    densities = [1e-12 / f if f < 1e4 else 0.0 for f in frequencies]
    assert measure.sampled_variance(frequencies, densities) == pytest.approx(0, abs=1e-30)
    assert measure.band_rms(frequencies, densities) > 1e-6


def test_held_variance_reads_odd_harmonics_only():
    # density only between 1.5 and 2.5 MHz falls between the first and third harmonic
    frequencies = log_grid(1, 1e10, 200)
    between = [1e-15 if 1.5e6 < f < 2.5e6 else 0.0 for f in frequencies]
    at_clock = [1e-15 if 0.9e6 < f < 1.15e6 else 0.0 for f in frequencies]
    assert measure.sampled_variance(frequencies, between) == pytest.approx(0, abs=1e-30)
    assert measure.sampled_variance(frequencies, at_clock) == pytest.approx(1e-15 * 2.048e6, rel=1e-6)


def test_held_variance_does_not_depend_on_the_order_of_points():
    frequencies = log_grid(1, 1e10)
    densities = [1e-18 / (1 + (f / 50e6) ** 2) for f in frequencies]
    forward = measure.sampled_variance(frequencies, densities)
    assert measure.sampled_variance(frequencies[::-1], densities[::-1]) == pytest.approx(forward)


def test_held_variance_rejects_bad_spectra():
    frequencies = log_grid(1, 1e10)
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(log_grid(1, 1e7), [1e-18] * len(log_grid(1, 1e7)))
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(log_grid(2e6, 1e10), [1e-18] * len(log_grid(2e6, 1e10)))
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(frequencies, [1e-18] * (len(frequencies) - 1))
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(frequencies, [-1e-18] + [1e-18] * (len(frequencies) - 1))
    with pytest.raises(measure.MeasureError):
        measure.sampled_variance(frequencies, [float("nan")] + [1e-18] * (len(frequencies) - 1))


def second_order(damping, step=10e-6, initial=80e-6, natural=2 * math.pi * 20e6):
    times = [k * 0.2e-9 for k in range(0, 2501)]
    values = []
    damped = natural * math.sqrt(1 - damping ** 2)
    for t in times:
        if t < 100e-9:
            values.append(initial)
            continue
        x = t - 100e-9
        response = 1 - math.exp(-damping * natural * x) * (
            math.cos(damped * x) + damping / math.sqrt(1 - damping ** 2) * math.sin(damped * x))
        values.append(initial + step * response)
    return times, values


def test_overshoot_of_a_known_second_order_step():
    # damping 0.5 overshoots by exp(-pi 0.5 / sqrt(0.75)) = 16.3 %, and the next swing is its square
    times, values = second_order(0.5)
    over, ring = measure.overshoot(times, values, 100e-9, 500e-9)
    assert over == pytest.approx(0.163, abs=0.002)
    assert ring == pytest.approx(0.163 ** 2, abs=0.002)


def test_overshoot_of_a_falling_step_and_of_a_first_order_step():
    times, values = second_order(0.5, step=-10e-6)
    over, ring = measure.overshoot(times, values, 100e-9, 500e-9)
    assert over == pytest.approx(0.163, abs=0.002)
    times, values = exponential(20e-9)
    assert measure.overshoot(times, values, 100e-9, 600e-9) == (0.0, 0.0)


def test_overshoot_grows_as_damping_falls():
    light = measure.overshoot(*second_order(0.3), 100e-9, 500e-9)
    heavy = measure.overshoot(*second_order(0.7), 100e-9, 500e-9)
    assert light[0] > 2 * heavy[0]
    assert light[1] > heavy[1]


def test_overshoot_rejects_bad_windows_and_records():
    times, values = second_order(0.5)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(times, values, 500e-9, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(times, [80e-6] * len(times), 100e-9, 500e-9)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(times, values[:-1], 100e-9, 500e-9)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(times, values, 100e-9, 100.3e-9)
    garbled = list(values)
    garbled[-1] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.overshoot(times, garbled, 100e-9, times[-1])


# integrator fit

def integrate(gain, leak, dac, offset, inputs, dac_states, lag=0, start=0.0):
    states = [start]
    for k in range(len(inputs) - lag - 1):
        states.append(states[-1] * (1 - leak) + gain * (inputs[k + lag] + offset - dac * dac_states[k + lag]))
    return states


def test_fit_recovers_an_integrator():
    inputs = [0] * 3 + [7.5e-6] * 2 + [0] * 4 + [-7.5e-6] * 4 + [0] * 5
    dac_states = [1 if k % 2 == 0 else -1 for k in range(len(inputs))]
    states = integrate(1.98, 6e-4, 12.5e-6, 40e-9, inputs, dac_states)
    fit = measure.integrator_fit(states, inputs, dac_states, range(0, len(states) - 1))
    assert fit["gain"] == pytest.approx(1.98, rel=1e-9)
    assert fit["leak"] == pytest.approx(6e-4, rel=1e-6)
    assert fit["dac"] == pytest.approx(12.5e-6, rel=1e-9)
    assert fit["offset"] == pytest.approx(40e-9, rel=1e-6)


def test_fit_keeps_the_signs_and_the_lag():
    inputs = [0] * 3 + [-5e-6] * 2 + [0] * 4 + [5e-6] * 4 + [0] * 5
    dac_states = [-1 if k % 2 == 0 else 1 for k in range(len(inputs))]
    states = integrate(0.5, 2e-3, -6.25e-6, -30e-9, inputs, dac_states, lag=1)
    fit = measure.integrator_fit(states, inputs, dac_states, range(0, len(states) - 1), lag=1)
    assert fit["gain"] == pytest.approx(0.5, rel=1e-9)
    assert fit["leak"] == pytest.approx(2e-3, rel=1e-6)
    assert fit["dac"] == pytest.approx(-6.25e-6, rel=1e-9)
    assert fit["offset"] == pytest.approx(-30e-9, rel=1e-6)
    # read without the lag, the same record gives another integrator
    wrong = measure.integrator_fit(states, inputs, dac_states, range(0, len(states) - 2), lag=0)
    assert wrong["gain"] != pytest.approx(0.5, rel=0.1)


def test_fit_refuses_bad_records():
    inputs = [1e-6] * 12
    dac_states = [1] * 12
    with pytest.raises(measure.MeasureError):
        measure.integrator_fit([0.0] * 12, inputs, dac_states, range(0, 11))
    with pytest.raises(measure.MeasureError):
        measure.integrator_fit([0.0] * 5, inputs, dac_states, range(0, 8))
    with pytest.raises(measure.MeasureError):
        measure.integrator_fit([float(k) for k in range(12)], inputs, [0] * 12, range(0, 11))
    with pytest.raises(measure.MeasureError):
        measure.integrator_fit([float(k) for k in range(12)], inputs, dac_states, range(0, 3))


# comparator flip

def test_flip_between_the_levels_either_way_up():
    levels = [-30e-9, -15e-9, 0.0, 15e-9, 30e-9]
    assert measure.flip_point(levels, [0, 0, 0, 1, 1]) == pytest.approx(7.5e-9)
    assert measure.flip_point(levels, [1, 1, 0, 0, 0]) == pytest.approx(-7.5e-9)
    assert measure.flip_point(levels[::-1], [1, 1, 0, 0, 0]) == pytest.approx(7.5e-9)


def test_flip_needs_exactly_one_change():
    levels = [-2.0, -1.0, 0.0, 1.0]
    for decisions in ([0, 0, 0, 0], [0, 1, 0, 1], [0, 1, 2, 1]):
        with pytest.raises(measure.MeasureError):
            measure.flip_point(levels, decisions)
    with pytest.raises(measure.MeasureError):
        measure.flip_point(levels, [0, 1])


# coarse and fine comparator staircases

COARSE = [k * 250e-9 for k in range(-5, 6)]


def decided(levels, flip, rising=True):
    return [int((level > flip) == rising) for level in levels]


def fine_around(center):
    return [center + k * 15e-9 for k in range(-9, 10)]


def test_staircases_find_a_known_flip_either_sign_and_sense():
    for flip, rising in ((637e-9, True), (-912e-9, True), (637e-9, False), (-1180e-9, False)):
        coarse = measure.flip_point(COARSE, decided(COARSE, flip, rising))
        assert abs(coarse - flip) <= 125e-9
        fine = fine_around(coarse)
        found = measure.refined_flip(coarse, 250e-9, fine, decided(fine, flip, rising))
        assert found == pytest.approx(flip, abs=7.5e-9)


def test_staircases_refuse_a_flip_outside_their_range():
    for flip in (1400e-9, -1400e-9):
        with pytest.raises(measure.MeasureError, match="outside the levels"):
            measure.flip_point(COARSE, decided(COARSE, flip))
    # the fine staircase misses the coarse bracket
    fine = fine_around(0.0)
    with pytest.raises(measure.MeasureError, match="do not cover"):
        measure.refined_flip(625e-9, 250e-9, fine, decided(fine, 637e-9))
    # the fine flip falls outside the coarse bracket
    wide = [625e-9 + k * 15e-9 for k in range(-20, 21)]
    with pytest.raises(measure.MeasureError, match="outside the coarse bracket"):
        measure.refined_flip(625e-9, 250e-9, wide, decided(wide, 400e-9))


def test_staircases_refuse_a_garbled_column():
    fine = fine_around(625e-9)
    good = decided(fine, 637e-9)
    for bad in (good[:-1], good[:5] + [2] + good[6:], good[:12] + [0, 1, 0] + good[15:]):
        with pytest.raises(measure.MeasureError):
            measure.refined_flip(625e-9, 250e-9, fine, bad)
    for levels in (fine[:5] + [float("nan")] + fine[6:], fine[:5] + ["x"] + fine[6:]):
        with pytest.raises(measure.MeasureError):
            measure.refined_flip(625e-9, 250e-9, levels, good)
    for coarse, step in ((float("nan"), 250e-9), (625e-9, 0.0), (625e-9, -250e-9)):
        with pytest.raises(measure.MeasureError):
            measure.refined_flip(coarse, step, fine, good)


# settling residual

def test_residual_of_a_single_pole():
    assert measure.settle_residual(100e-9, 100e-9) == pytest.approx(1e-3)
    assert measure.settle_residual(100e-9, 200e-9) == pytest.approx(1e-6)
    assert measure.settle_residual(200e-9, 100e-9) == pytest.approx(10 ** -1.5)
    with pytest.raises(measure.MeasureError):
        measure.settle_residual(0, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_residual("slow", 100e-9)


# sndr

def sine_words(count, cycles, amplitude, noise, seed=5):
    generator = random.Random(seed)
    return [amplitude * math.sin(2 * math.pi * cycles * k / count) + generator.gauss(0, noise)
            for k in range(count)]


def test_sndr_of_a_sine_in_white_noise():
    # 4096 words at 4 kHz: the band up to 2 kHz is the whole spectrum, so the ratio is the power ratio
    words = sine_words(4096, 512, 1e6, 1e3)
    assert measure.sndr_db(words, 4000, 500) == pytest.approx(20 * math.log10(1e6 / math.sqrt(2) / 1e3), abs=0.3)
    # twice the noise costs 6 dB
    louder = sine_words(4096, 512, 1e6, 2e3)
    assert measure.sndr_db(louder, 4000, 500) == pytest.approx(measure.sndr_db(words, 4000, 500) - 6.02, abs=0.3)


def test_sndr_counts_a_harmonic():
    count = 4096
    words = [math.sin(2 * math.pi * 512 * k / count) + 0.01 * math.sin(2 * math.pi * 1536 * k / count)
             for k in range(count)]
    assert measure.sndr_db(words, 4000, 500) == pytest.approx(40.0, abs=0.1)


def test_sndr_refuses_bad_records():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(sine_words(4096, 512, 1.0, 0.01)[:4090], 4000, 500)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db([1.0] * 32, 4000, 500)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(sine_words(4096, 512, 1.0, 0.01)[:-1] + ["x"], 4000, 500)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(sine_words(4096, 512, 1.0, 0.0), 4000, 500, low=600)


# model against transistors

def test_model_error_is_a_magnitude_in_percent_of_full_scale():
    # 0.008 of bit mean is 0.1 uA of 12.5 uA, 1 % of 10 uA
    assert measure.model_error_pct(0.408, 0.4) == pytest.approx(1.0)
    assert measure.model_error_pct(0.4, 0.408) == pytest.approx(1.0)
    assert measure.model_error_pct(-0.392, -0.4) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(1.2, 0.4)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct("x", 0.4)


def test_decisions_follow_the_state_past_the_margin():
    # a bit is 1 for a positive state; states within the margin may go either way
    assert measure.decisions_against_state([1, 0, 1, 0], [2e-6, -3e-6, 1e-7, 1e-7], 1e-6) == []
    assert measure.decisions_against_state([0, 0, 1, 1], [2e-6, -3e-6, -5e-6, 4e-6], 1e-6) == [0, 2]
    # the same states in the other order
    assert measure.decisions_against_state([1, 1, 0, 0], [4e-6, -5e-6, -3e-6, 2e-6], 1e-6) == [1, 3]
    # a wider margin leaves the smaller states out, and a state exactly at the margin is not judged
    assert measure.decisions_against_state([0, 0, 1, 1], [2e-6, -3e-6, -5e-6, 4e-6], 2.5e-6) == [2]
    assert measure.decisions_against_state([0], [1e-6], 1e-6) == []


def test_decisions_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.decisions_against_state([1, 0], [1e-6], 1e-7)
    with pytest.raises(measure.MeasureError):
        measure.decisions_against_state([], [], 1e-7)
    with pytest.raises(measure.MeasureError):
        measure.decisions_against_state([1], [float("nan")], 1e-7)
    with pytest.raises(measure.MeasureError):
        measure.decisions_against_state([2], [1e-6], 1e-7)
    with pytest.raises(measure.MeasureError):
        measure.decisions_against_state([1], [1e-6], 0)
