import math

FULL_SCALE_A = 10e-6
DAC_LEVEL_A = 12.5e-6
FIRST_BIT = 32
BIT_COUNT = 128


class MeasureError(ValueError):
    pass


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}")
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def triangular_weights(count=BIT_COUNT):
    if count < 2 or count % 2:
        raise MeasureError(f"a triangular window needs an even count, got {count}")
    half = list(range(1, count // 2 + 1))
    return half + half[::-1]


def triangular_mean(bits, first=FIRST_BIT, count=BIT_COUNT):
    """Mean of d = 2 bit - 1 over bits first .. first+count-1, weights 1..count/2 and back to 1."""
    if len(bits) < first + count:
        raise MeasureError(f"{len(bits)} bits, {first + count} needed")
    window = bits[first:first + count]
    for index, bit in enumerate(window):
        if bit not in (0, 1):
            raise MeasureError(f"bit {first + index} is {bit!r}, not 0 or 1")
    weights = triangular_weights(count)
    total = sum(weight * (2 * bit - 1) for weight, bit in zip(weights, window))
    return total / sum(weights)


def error_pct(mean, input_fs):
    """DC transfer error in % of full scale, a magnitude: 125 |mean - 0.8 input_fs|."""
    mean = _finite(mean, "mean")
    input_fs = _finite(input_fs, "input_fs")
    if abs(mean) > 1:
        raise MeasureError(f"a bit mean of {mean} is outside -1 to 1")
    return 100 * abs(mean * DAC_LEVEL_A - input_fs * FULL_SCALE_A) / FULL_SCALE_A


def model_error_pct(model_mean, mean):
    """Difference of the model's and the transistors' bit means in % FS, a magnitude."""
    model_mean = _finite(model_mean, "model mean")
    mean = _finite(mean, "mean")
    if abs(model_mean) > 1 or abs(mean) > 1:
        raise MeasureError(f"a bit mean of {model_mean} or {mean} is outside -1 to 1")
    return 100 * abs(model_mean - mean) * DAC_LEVEL_A / FULL_SCALE_A


def values_at(times, values, sample_times):
    """Value of a waveform at each sample time, from the last point at or before it."""
    if len(times) != len(values) or not times:
        raise MeasureError("waveform is empty or its columns differ in length")
    picked = []
    index = 0
    for when in sample_times:
        if when < times[0] or when > times[-1]:
            raise MeasureError(f"sample time {when} is outside the waveform")
        while index + 1 < len(times) and times[index + 1] <= when:
            index += 1
        picked.append(values[index])
    return picked


def bits_at(times, values, sample_times, threshold):
    """Logic level of a waveform at each sample time."""
    return [1 if value > threshold else 0 for value in values_at(times, values, sample_times)]


def decisions_against_state(bits, states, margin):
    """Indices of the bits that disagree with the sign of the state the comparator read for them,
    where that state lies more than margin from zero: a bit is 1 when the state is positive."""
    if len(bits) != len(states) or not bits:
        raise MeasureError("the bits and the states are empty or differ in length")
    if not margin > 0:
        raise MeasureError(f"a margin of {margin} is not positive")
    wrong = []
    for index, (bit, state) in enumerate(zip(bits, states)):
        state = _finite(state, "state")
        if bit not in (0, 1):
            raise MeasureError(f"bit {index} is {bit!r}, not 0 or 1")
        if abs(state) > margin and bit != (state > 0):
            wrong.append(index)
    return wrong


def drift_per_period(periods, currents):
    """Least-squares slope of a held differential current against the period index."""
    if len(periods) != len(currents) or len(periods) < 3:
        raise MeasureError("at least three periods are needed for a drift")
    xs = [_finite(value, "period") for value in periods]
    ys = [_finite(value, "current") for value in currents]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("the periods are all the same")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def input_offset(periods, held_b):
    """Input-referred offset of the first integrator: cell b moves by -2 x per period."""
    return -drift_per_period(periods, held_b) / 2


def _spectrum(frequencies, densities):
    """(frequency, density) points of a one-sided power density, sorted, after checking each value."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("noise spectrum is empty or its columns differ in length")
    points = []
    for frequency, density in zip(frequencies, densities):
        frequency = _finite(frequency, "frequency")
        density = _finite(density, "density")
        if density < 0:
            raise MeasureError(f"negative power density {density} at {frequency} Hz")
        if frequency <= 0:
            raise MeasureError(f"frequency {frequency} is not positive")
        points.append((frequency, density))
    points.sort()
    return points


def band_rms(frequencies, densities, low=1.0, high=2000.0):
    """Square root of the integral of a one-sided power density over low..high.

    Between two points the density is taken as a power law of frequency (straight on a log-log
    plot), which is exact for white and 1/f noise; a segment that touches zero is taken as linear.
    """
    points = _spectrum(frequencies, densities)
    if points[0][0] > low or points[-1][0] < high:
        raise MeasureError(f"spectrum {points[0][0]} to {points[-1][0]} Hz does not cover {low} to {high} Hz")
    total = 0.0
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        a, b = max(f0, low), min(f1, high)
        if b <= a or f1 == f0:
            continue
        if s0 > 0 and s1 > 0:
            slope = math.log(s1 / s0) / math.log(f1 / f0)
            if abs(slope + 1) < 1e-9:
                total += s0 * f0 * math.log(b / a)
            else:
                total += s0 * f0 / (slope + 1) * ((b / f0) ** (slope + 1) - (a / f0) ** (slope + 1))
        else:
            sa = s0 + (s1 - s0) * (a - f0) / (f1 - f0)
            sb = s0 + (s1 - s0) * (b - f0) / (f1 - f0)
            total += (sa + sb) / 2 * (b - a)
    return math.sqrt(total)


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def injection_ratios(driver_voltage, load_voltage, driver_current):
    """Tv = -v(driver)/v(load) for a unit voltage injection; Ti = i/(1 - i) for a unit current
    injection, where i is the part of it that flows into the driver."""
    if load_voltage == 0 or driver_current == 1:
        raise MeasureError("an injection returned nothing")
    return -driver_voltage / load_voltage, driver_current / (1 - driver_current)


def phase_margin(frequencies, gains):
    """180 degrees plus the unwrapped phase of the loop gain where its magnitude first falls through 1."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("loop gain is empty or its columns differ in length")
    magnitudes = [abs(gain) for gain in gains]
    if any(not math.isfinite(value) for value in magnitudes):
        raise MeasureError("loop gain holds a value that is not finite")
    if magnitudes[0] <= 1:
        raise MeasureError(f"loop gain is {magnitudes[0]:.3g} at {frequencies[0]:.3g} Hz, no feedback to judge")
    phases = []
    previous = None
    for gain in gains:
        angle = math.degrees(math.atan2(gain.imag, gain.real))
        if previous is not None:
            while angle - previous > 180:
                angle -= 360
            while angle - previous < -180:
                angle += 360
        phases.append(angle)
        previous = angle
    for index in range(1, len(gains)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            m0, m1 = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = m0 / (m0 - m1)
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180 + phase
    raise MeasureError(f"loop gain stays above 1 up to {frequencies[-1]:.3g} Hz")


def settle_time(times, values, start, end, fraction=1e-3):
    """Time from start until the waveform last leaves a band of fraction x step around its value at end."""
    if len(times) != len(values) or len(times) < 3:
        raise MeasureError("waveform is empty or its columns differ in length")
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"window {start} to {end} is not inside the waveform {times[0]} to {times[-1]}")
    inside = [index for index, when in enumerate(times) if start <= when <= end]
    if len(inside) < 3:
        raise MeasureError("fewer than three points in the settling window")
    before = max(index for index, when in enumerate(times) if when <= start)
    initial = values[before]
    final = values[inside[-1]]
    step = abs(final - initial)
    if step == 0:
        raise MeasureError("the waveform does not step in the window")
    band = fraction * step
    tail_start = end - 0.1 * (end - start)
    if any(abs(values[index] - final) > band for index in inside if times[index] >= tail_start):
        raise MeasureError("the waveform still moves by more than its band over the last tenth of the window")
    last_out = None
    for index in inside:
        if abs(values[index] - final) > band:
            last_out = index
    if last_out is None:
        return 0.0
    following = last_out + 1
    e0 = abs(values[last_out] - final) - band
    e1 = abs(values[following] - final) - band
    crossing = times[last_out] + (times[following] - times[last_out]) * e0 / (e0 - e1) if e0 != e1 else times[following]
    return crossing - start


def _power_law(points, frequency):
    """Density at a frequency by straight-line interpolation on a log-log plot."""
    low, high = 0, len(points) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if points[middle][0] <= frequency:
            low = middle
        else:
            high = middle
    (f0, s0), (f1, s1) = points[low], points[high]
    if s0 <= 0 or s1 <= 0:
        return s0 + (s1 - s0) * (frequency - f0) / (f1 - f0)
    return s0 * (frequency / f0) ** (math.log(s1 / s0) / math.log(f1 / f0))


def sampled_variance(frequencies, densities, clock=1.024e6):
    """Variance of the error that a held sample carries, as the loop sees it.

    The sampling cell and the cell it feeds sample the same gate noise half a period apart, so
    the error per period is their difference. Its in-band part comes from the density at odd
    multiples of the clock alone, each standing for a strip two clocks wide:
    2 clock (S(f) + S(3f) + S(5f) + ...), with f = clock. White noise gives its plain integral,
    and noise well below the clock cancels.
    """
    clock = _finite(clock, "clock")
    if clock <= 0:
        raise MeasureError("the clock must be positive")
    points = _spectrum(frequencies, densities)
    if points[0][0] > clock or points[-1][0] < 100 * clock:
        raise MeasureError(f"spectrum {points[0][0]} to {points[-1][0]} Hz does not span the clock to 100 clocks")
    total = 0.0
    harmonic = clock
    while harmonic <= points[-1][0]:
        total += _power_law(points, harmonic)
        harmonic += 2 * clock
    return 2 * clock * total


def sampled_input_rms(gate_variance, gate_ohm, clock=1.024e6, band=2000.0):
    """In-band input-referred rms of the noise held on a differential memory gate pair.

    gate_ohm is the differential gate voltage per unit of differential input current at low
    frequency, so a held gate error v is an input error v / gate_ohm. Cell b moves by -2 x a
    period and takes the difference of two samples, and that error is white over the clock's
    Nyquist band, so with the variance from sampled_variance the band holds
    sqrt(v2 band / clock) / gate_ohm.
    """
    gate_variance = _finite(gate_variance, "gate variance")
    gate_ohm = _finite(gate_ohm, "gate voltage per input current")
    if gate_variance < 0 or gate_ohm <= 0:
        raise MeasureError("gate variance and gate voltage per input current must be positive")
    return math.sqrt(gate_variance * band / clock) / gate_ohm


def overshoot(times, values, start, end):
    """Overshoot of a step response and its ringing, as fractions of the step.

    The step runs from the value at start to the value at end. The overshoot is the largest
    excursion past the final value in the step's direction. The ringing is the largest excursion
    on either side once the waveform has come back through the final value after that peak, and
    is zero for a response that never overshoots.
    """
    if len(times) != len(values) or len(times) < 3:
        raise MeasureError("waveform is empty or its columns differ in length")
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"window {start} to {end} is not inside the waveform {times[0]} to {times[-1]}")
    inside = [index for index, when in enumerate(times) if start <= when <= end]
    if len(inside) < 3:
        raise MeasureError("fewer than three points in the window")
    before = max(index for index, when in enumerate(times) if when <= start)
    initial = _finite(values[before], "initial value")
    final = _finite(values[inside[-1]], "final value")
    step = final - initial
    if step == 0:
        raise MeasureError("the waveform does not step in the window")
    direction = 1 if step > 0 else -1
    past = [direction * (values[index] - final) for index in inside]
    peak = max(range(len(past)), key=lambda k: past[k])
    if past[peak] <= 0:
        return 0.0, 0.0
    # the last point is the final value, so the waveform comes back by then at the latest
    back = next(k for k in range(peak, len(past)) if past[k] <= 0)
    ring = max(abs(value) for value in past[back:])
    return past[peak] / abs(step), ring / abs(step)


def _solve(matrix, vector):
    """Solution of a small linear system by elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("the fit is singular: the states or inputs do not vary")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def integrator_fit(states, inputs, dac_states, reads, lag=0):
    """Gain, leakage, dac level and input-referred offset of an integrator from held states.

    states[k] is the state read in period k, inputs[k] the input and dac_states[k] the dac state
    (+1 or -1) during period k. Each read k in reads gives one step to read k + 1, fitted as
    state[k+1] - state[k] = -leak state[k] + gain (input[k+lag] + offset - dac dac_state[k+lag]).
    """
    steps = []
    for k in reads:
        if k < 0 or k + 1 >= len(states) or k + lag >= min(len(inputs), len(dac_states)):
            raise MeasureError(f"read {k + 1} or input {k + lag} is past the record")
        if dac_states[k + lag] not in (-1, 1):
            raise MeasureError(f"dac state {dac_states[k + lag]!r} is not +1 or -1")
        state = _finite(states[k], "state")
        regressors = (-state, _finite(inputs[k + lag], "input"), -dac_states[k + lag], 1.0)
        steps.append((regressors, _finite(states[k + 1], "state") - state))
    if len(steps) < 6:
        raise MeasureError(f"{len(steps)} steps, at least 6 are needed")
    normal = [[sum(r[i] * r[j] for r, _ in steps) for j in range(4)] for i in range(4)]
    right = [sum(r[i] * change for r, change in steps) for i in range(4)]
    leak, gain, dac_gain, offset_gain = _solve(normal, right)
    if gain == 0:
        raise MeasureError("the integrator shows no gain")
    return {"gain": gain, "leak": leak, "dac": dac_gain / gain, "offset": offset_gain / gain}


def flip_point(levels, decisions):
    """Input at which a comparator's decision changes, midway between the two levels around it."""
    if len(levels) != len(decisions) or len(levels) < 2:
        raise MeasureError("levels and decisions are empty or differ in length")
    pairs = sorted(zip((_finite(level, "level") for level in levels), decisions))
    for _, decision in pairs:
        if decision not in (0, 1):
            raise MeasureError(f"decision {decision!r} is not 0 or 1")
    changes = [index for index in range(1, len(pairs)) if pairs[index][1] != pairs[index - 1][1]]
    if not changes:
        raise MeasureError(f"the decision stays {pairs[0][1]} from {pairs[0][0]:.4g} to {pairs[-1][0]:.4g}, "
                           "so the flip lies outside the levels")
    if len(changes) != 1:
        raise MeasureError(f"the decision changes {len(changes)} times over the levels, not once")
    index = changes[0]
    return (pairs[index - 1][0] + pairs[index][0]) / 2


def refined_flip(coarse_flip, coarse_step, levels, decisions):
    """Flip of a fine staircase run around the flip of a coarse one.

    The coarse flip lies midway between two coarse levels, so the true flip is within half a coarse
    step of it. The fine levels must cover that bracket, and the fine flip must fall inside it.
    """
    coarse_flip = _finite(coarse_flip, "coarse flip")
    coarse_step = _finite(coarse_step, "coarse step")
    if coarse_step <= 0:
        raise MeasureError("the coarse step must be positive")
    levels = [_finite(level, "level") for level in levels]
    low, high = coarse_flip - coarse_step / 2, coarse_flip + coarse_step / 2
    if len(levels) < 2 or min(levels) > low or max(levels) < high:
        raise MeasureError(f"the fine levels do not cover {low:.4g} to {high:.4g}")
    flip = flip_point(levels, decisions)
    spacing = max(abs(b - a) for a, b in zip(sorted(levels), sorted(levels)[1:]))
    if not low - spacing / 2 <= flip <= high + spacing / 2:
        raise MeasureError(f"the fine flip {flip:.4g} lies outside the coarse bracket {low:.4g} to {high:.4g}")
    return flip


def settle_residual(settle, window):
    """Share of a sample's change left at the end of its window, for a single-pole settling that
    reaches 0.1 % in settle."""
    settle = _finite(settle, "settling time")
    window = _finite(window, "window")
    if settle <= 0 or window <= 0:
        raise MeasureError("settling time and window must be positive")
    return 10 ** (-3 * window / settle)


def sndr_db(words, word_rate, signal_hz, low=1.0, high=2000.0):
    """SNDR of a coherent sine in decimated words, Hann window, over low..high.

    The record must hold a whole number of signal periods. The signal is the main lobe (three bins)
    at the signal's bin, and everything else from low to high is noise and distortion.
    """
    import numpy

    count = len(words)
    if count < 64:
        raise MeasureError(f"{count} words are too few for a spectrum")
    samples = numpy.array([_finite(word, "word") for word in words])
    cycles = signal_hz * count / word_rate
    if abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 2:
        raise MeasureError(f"{cycles:.6g} signal periods in the record, not a whole number")
    if not 0 < low < signal_hz < high <= word_rate / 2:
        raise MeasureError("the band must hold the signal and lie below half the word rate")
    window = numpy.hanning(count + 1)[:count]
    power = numpy.abs(numpy.fft.rfft((samples - samples.mean()) * window)) ** 2
    frequencies = numpy.arange(len(power)) * word_rate / count
    signal_bin = int(round(cycles))
    lobe = numpy.zeros(len(power), dtype=bool)
    lobe[signal_bin - 1:signal_bin + 2] = True
    band = (frequencies >= low) & (frequencies <= high)
    signal = power[lobe].sum()
    rest = power[band & ~lobe].sum()
    if signal <= 0:
        raise MeasureError("no signal at the signal's bin")
    if rest <= 0:
        raise MeasureError("no noise in the band; the record is not a modulator's")
    return 10 * math.log10(signal / rest)
