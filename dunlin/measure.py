import math

import numpy as np

PHASE_NAMES = ("p0", "p90", "p180", "p270")


class MeasurementError(ValueError):
    pass


def _clean(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MeasurementError("time and value arrays must be one-dimensional, equal and non-trivial")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


def crossings(t, v, level, direction):
    """Times where v passes level, rising (+1) or falling (-1), linearly interpolated."""
    t, v = _clean(t, v)
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError("direction must be +1 or -1")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def pulses(t, v, level):
    """Whole pulses above level as (rise, fall) pairs."""
    rises = crossings(t, v, level, +1)
    falls = crossings(t, v, level, -1)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return np.array(pairs).reshape(-1, 2)


def phase_pulses(t, phases, vdd, period):
    """Pulses of the four phases at half supply, checked for one pulse of each phase
    per output period in the order p0, p90, p180, p270. Returns an array
    [cycle, phase, (rise, fall)] of whole cycles."""
    if len(phases) != 4:
        raise MeasurementError("four phase waveforms are needed")
    if not (vdd > 0 and period > 0):
        raise MeasurementError("vdd and period must be positive")
    level = vdd / 2
    events = []
    for number, wave in enumerate(phases):
        events += [(rise, fall, number) for rise, fall in pulses(t, wave, level)]
    if not events:
        raise MeasurementError("no phase crosses half supply")
    events.sort()
    sequence = [number for _, _, number in events]
    if 0 not in sequence:
        raise MeasurementError("p0 has no pulse")
    start = sequence.index(0)
    sequence = sequence[start:]
    events = events[start:]
    cycles = len(sequence) // 4
    if cycles < 2:
        raise MeasurementError(f"only {cycles} whole output periods of pulses")
    for position, number in enumerate(sequence):
        if number != position % 4:
            order = " ".join(PHASE_NAMES[n] for n in sequence[:8])
            raise MeasurementError(f"phase order is not p0 p90 p180 p270: {order}")
    table = np.array([[event[0], event[1]] for event in events[: cycles * 4]]).reshape(cycles, 4, 2)
    spacing = np.diff(table[:, 0, 0])
    if np.any(np.abs(spacing - period) > 0.1 * period):
        raise MeasurementError("p0 pulses are not one output period apart")
    for number in range(4):
        widths = table[:, number, 1] - table[:, number, 0]
        if np.any(widths <= 0) or np.any(widths >= period):
            raise MeasurementError(f"{PHASE_NAMES[number]} pulse width out of range")
        # pulses before the first p0 belong to a partial period and are not counted
        if sequence.count(number) > cycles + 1:
            raise MeasurementError(f"{PHASE_NAMES[number]} has more than one pulse per output period")
    return table


def duty_and_gap(t, phases, vdd, period):
    """Duty of each phase in percent and the least gap in seconds between one phase
    falling and the next rising, both at half supply."""
    table = phase_pulses(t, phases, vdd, period)
    widths = table[:, :, 1] - table[:, :, 0]
    duty = 100 * widths.mean(axis=0) / period
    rises = table[:, :, 0].reshape(-1)
    falls = table[:, :, 1].reshape(-1)
    gap = np.min(rises[1:] - falls[:-1])
    return duty, gap


def loop_slack(t, e0, nor90, lop_buffered, lon_buffered, level, vdd, period_lo):
    """Least slack of the enable loop, in seconds. Each loop starts at the fall of
    lop_buffered through half supply that precedes the rise of nor90 (within half an
    LO period), and must bring e0 up through level before the next fall of
    lon_buffered. Loops whose e0 rise lies within one LO period of either end of the
    record are left out; a loop with a missing edge is refused."""
    t, e0 = _clean(t, e0)
    if not (vdd > 0 and period_lo > 0 and 0 < level < vdd):
        raise MeasurementError("vdd, level and LO period must be positive, level below vdd")
    half = vdd / 2
    e0_rises = crossings(t, e0, level, +1)
    nor_rises = crossings(t, nor90, half, +1)
    lop_falls = crossings(t, lop_buffered, half, -1)
    lon_falls = crossings(t, lon_buffered, half, -1)
    slacks = []
    for rise in e0_rises:
        if rise < t[0] + period_lo or rise > t[-1] - period_lo:
            continue
        starts = nor_rises[(nor_rises < rise) & (nor_rises >= rise - period_lo)]
        if not starts.size:
            raise MeasurementError(f"no nor90 rise within one LO period before the e0 rise at {rise:.4e} s")
        lop = lop_falls[(lop_falls < starts[-1]) & (lop_falls >= starts[-1] - period_lo / 2)]
        if not lop.size:
            raise MeasurementError(f"no lop_buffered fall within half an LO period before the nor90 rise at {starts[-1]:.4e} s")
        deadline = lon_falls[lon_falls > lop[-1]]
        if not deadline.size:
            raise MeasurementError(f"no lon_buffered fall after the lop_buffered fall at {lop[-1]:.4e} s")
        slacks.append(deadline[0] - rise)
    if len(slacks) < 2:
        raise MeasurementError(f"only {len(slacks)} whole enable loops in the record")
    return float(min(slacks))


def lowest_peak(t, phases, vdd, period):
    """Lowest top of any whole phase pulse, in volts."""
    table = phase_pulses(t, phases, vdd, period)
    t = np.asarray(t, dtype=float)
    lowest = math.inf
    for cycle in table:
        for number, (rise, fall) in enumerate(cycle):
            inside = (t >= rise) & (t <= fall)
            if not inside.any():
                raise MeasurementError(f"{PHASE_NAMES[number]} pulse holds no sample")
            lowest = min(lowest, float(np.max(np.asarray(phases[number])[inside])))
    return lowest


def wrong_pulse(t, nors, phases, vdd, period_lo):
    """Highest bump of any NOR output in the LO half period where its enable must hold
    it low, in volts. Each NOR gate pulses once per output period (two LO periods)
    and its phase follows through the drivers; the disabled slot comes one LO period
    later. The window runs from 0.6 to 1.5 LO periods after each rise of the phase at
    half supply, which holds that slot whatever the driver delay up to half an LO
    period, and none of the NOR gate's own pulses. A bump past half supply is
    reported, not refused, since the drivers may still filter it; the phases must
    pass the order check."""
    if not (vdd > 0 and period_lo > 0):
        raise MeasurementError("vdd and LO period must be positive")
    if len(nors) != 4:
        raise MeasurementError("four NOR output waveforms are needed")
    table = phase_pulses(t, phases, vdd, 2 * period_lo)
    highest = -math.inf
    for number, wave in enumerate(nors):
        t_clean, v = _clean(t, wave)
        for rise in table[:, number, 0]:
            if rise + 1.5 * period_lo > t_clean[-1]:
                continue
            inside = (t_clean >= rise + 0.6 * period_lo) & (t_clean <= rise + 1.5 * period_lo)
            if not inside.any():
                raise MeasurementError(f"NOR output {number} has no sample in its disabled slot")
            highest = max(highest, float(np.max(v[inside])))
    if highest == -math.inf:
        raise MeasurementError("no whole disabled slot in the record")
    return highest


def rail_error(t, waves, vdd):
    """Largest distance from its rail of any high or low stretch of the waveforms, in
    volts: the top of each whole stretch above half supply against vdd, the bottom of
    each whole stretch below it against ground, so a swing that falls short and an
    overshoot past a rail both count. Stretches cut by the ends of the record are left
    out; a waveform with fewer than two whole stretches of each kind is refused."""
    if not vdd > 0:
        raise MeasurementError("vdd must be positive")
    if not waves:
        raise MeasurementError("no waveform")
    worst = 0.0
    for number, wave in enumerate(waves):
        t_clean, v = _clean(t, wave)
        highs = pulses(t_clean, v, vdd / 2)
        lows = pulses(t_clean, -v, -vdd / 2)
        if len(highs) < 2 or len(lows) < 2:
            raise MeasurementError(f"waveform {number} has fewer than two whole high and low stretches")
        for start, end in highs:
            inside = (t_clean >= start) & (t_clean <= end)
            if inside.any():
                worst = max(worst, abs(float(np.max(v[inside])) - vdd))
        for start, end in lows:
            inside = (t_clean >= start) & (t_clean <= end)
            if inside.any():
                worst = max(worst, abs(float(np.min(v[inside]))))
    return worst


def lo_pins(t, pins, vdd, frequency_lo):
    """LO input at the pins, from (source voltage, pin voltage, source current) of
    each pin. Returns the larger pin capacitance (F), the slower mean 10 to 90 % rise
    or fall at a pin (s), and the power that a CMOS buffer would draw to drive both
    pins (W), c vdd^2 f for each. A pin's capacitance is the charge that flows into
    it within a quarter LO period either side of each rising source edge, over vdd,
    so it holds the Miller charge of the gates behind the pin. ngspice gives a
    source's current into its positive node, so the pin takes minus that current."""
    if not (vdd > 0 and frequency_lo > 0):
        raise MeasurementError("vdd and LO frequency must be positive")
    if not pins:
        raise MeasurementError("no LO pin")
    period = 1 / frequency_lo
    capacitance = 0.0
    edge = 0.0
    power = 0.0
    for number, (source, pin, current) in enumerate(pins):
        t_clean, source = _clean(t, source)
        _, pin = _clean(t, pin)
        _, current = _clean(t, current)
        charges = []
        for rise in crossings(t_clean, source, vdd / 2, +1):
            if rise - period / 4 < t_clean[0] or rise + period / 4 > t_clean[-1]:
                continue
            inside = (t_clean >= rise - period / 4) & (t_clean <= rise + period / 4)
            charges.append(-np.trapezoid(current[inside], t_clean[inside]))
        if len(charges) < 2:
            raise MeasurementError(f"LO pin {number}: fewer than two whole rising source edges in the record")
        farads = float(np.mean(charges)) / vdd
        if not farads > 0:
            raise MeasurementError(f"LO pin {number}: no charge flows into the pin on a rising edge")
        capacitance = max(capacitance, farads)
        power += farads * vdd ** 2 * frequency_lo
        for direction in (+1, -1):
            low = crossings(t_clean, pin, 0.1 * vdd, direction)
            high = crossings(t_clean, pin, 0.9 * vdd, direction)
            first, second = (low, high) if direction > 0 else (high, low)
            times = []
            for begin in first:
                end = second[second > begin]
                if end.size and end[0] - begin < period / 2:
                    times.append(end[0] - begin)
            if len(times) < 2:
                raise MeasurementError(f"LO pin {number}: fewer than two whole {'rises' if direction > 0 else 'falls'} from 10 to 90 %")
            edge = max(edge, float(np.mean(times)))
    return capacitance, edge, power


def iq_error_deg(t, phases, vdd, period):
    """I/Q phase error from pulse centres: Q phase less I phase less 90 degrees."""
    table = phase_pulses(t, phases, vdd, period)
    centres = table.mean(axis=2)
    phase_i = (centres[:, 0] + centres[:, 2] - period / 2) / 2
    phase_q = (centres[:, 1] + centres[:, 3] - period / 2) / 2
    return float(np.mean((phase_q - phase_i) / period * 360 - 90))


def multitone_fit(t, v, frequencies):
    """Least-squares fit of sum(a cos(wt) + b sin(wt)) + c + d t over the given tones;
    returns the amplitude and the phase in degrees of A cos(wt + phase) for each."""
    t, v = _clean(t, v)
    frequencies = [float(f) for f in frequencies]
    if not frequencies or not all(f > 0 for f in frequencies):
        raise MeasurementError("tone frequencies must be positive")
    if (t[-1] - t[0]) * min(frequencies) < 0.45:
        raise MeasurementError("window shorter than half a tone period")
    columns = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        columns += [np.cos(omega * t), np.sin(omega * t)]
    basis = np.column_stack(columns + [np.ones_like(t), t - t.mean()])
    solution, *_ = np.linalg.lstsq(basis, v, rcond=None)
    fits = []
    for index in range(len(frequencies)):
        a, b = solution[2 * index], solution[2 * index + 1]
        fits.append((math.hypot(a, b), math.degrees(math.atan2(-b, a))))
    return fits


def quadrature_fit(t, i_wave, q_wave, frequency, others=(), tolerance_deg=30):
    """Amplitudes of I and Q at one tone, fitted beside other known tones, and the
    lead of Q over I, refused unless Q leads I by 90 degrees within the tolerance,
    the sense for RF above the LO."""
    tones = [frequency, *others]
    amplitude_i, phase_i = multitone_fit(t, i_wave, tones)[0]
    amplitude_q, phase_q = multitone_fit(t, q_wave, tones)[0]
    lead = (phase_q - phase_i + 180) % 360 - 180
    if abs(lead - 90) > tolerance_deg:
        raise MeasurementError(f"Q leads I by {lead:.1f} deg, not 90 deg: wrong quadrature sense")
    return amplitude_i, amplitude_q, lead


def phasor_fit(t, i_wave, q_wave, frequency, sense=-1):
    """Amplitude of the rotating phasor W in z = I + jQ = W exp(j sense w t) +
    M exp(-j sense w t) + c + d t, with complex c and d; a window of half a tone period
    is enough. RF above the LO gives Q leading I, which is sense -1. The fit is refused
    unless W is at least three times its image M."""
    t, i_wave = _clean(t, i_wave)
    _, q_wave = _clean(t, q_wave)
    if not frequency > 0:
        raise MeasurementError("tone frequency must be positive")
    if (t[-1] - t[0]) * frequency < 0.45:
        raise MeasurementError("window shorter than half a tone period")
    z = i_wave + 1j * q_wave
    omega = 2 * math.pi * frequency
    wanted = np.exp(1j * sense * omega * t)
    image = np.exp(-1j * sense * omega * t)
    common = [np.ones_like(t), t - t.mean()]
    both, *_ = np.linalg.lstsq(np.column_stack([wanted, image, *common]).astype(complex), z, rcond=None)
    if not abs(both[0]) >= 3 * abs(both[1]):
        raise MeasurementError(
            f"phasor of the expected sense {abs(both[0]):.3g} is not three times its image {abs(both[1]):.3g}: wrong quadrature sense"
        )
    return abs(both[0])


def gain_db(amplitude, reference):
    if not (amplitude > 0 and reference > 0):
        raise MeasurementError("gain needs positive amplitudes")
    return 20 * math.log10(amplitude / reference)


def available_dbm(amplitude, resistance=50.0):
    """Power in dBm that a sine of this peak amplitude gives a matched load: the
    available power of a source whose open-circuit amplitude is twice as large."""
    if not (amplitude > 0 and resistance > 0):
        raise MeasurementError("power needs a positive amplitude and resistance")
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def intercept_dbm(level_dbm, product_dbm):
    """Input IP3 of one level from the tone level and the input-referred product at
    2 f1 - f2, on lines of slope 1 and 3."""
    return level_dbm + (level_dbm - product_dbm) / 2


def fundamental(t, weight, period):
    """Fundamental Fourier coefficient, 2 |mean(w exp(-j w t))|, of a periodic weight over
    whole periods at the end of the record."""
    t, weight = _clean(t, weight)
    cycles = math.floor((t[-1] - t[0]) / period)
    if cycles < 1:
        raise MeasurementError("record shorter than one period")
    start = t[-1] - cycles * period
    grid = np.linspace(start, t[-1], 4096 * cycles, endpoint=False)
    samples = np.interp(grid, t, weight)
    return float(2 * abs(np.mean(samples * np.exp(-2j * math.pi * grid / period))))


def switch_weights(phases, vcm, threshold, vdd):
    """Share of the RF current that each switch carries: its conductance, which grows
    with its overdrive above vcm plus threshold (triode, vds near 0), over the sum of
    all four. No switch conducts in a gap, where the share is zero."""
    overdrive_on = vdd - vcm - threshold
    if not overdrive_on > 0:
        raise MeasurementError("switch has no overdrive at vdd")
    ratios = [np.clip((np.asarray(phase, dtype=float) - vcm - threshold) / overdrive_on, 0, None) for phase in phases]
    total = sum(ratios)
    safe = np.where(total > 0, total, 1.0)
    return [np.where(total > 0, ratio / safe, 0.0) for ratio in ratios]


def mixer_coefficient(t, positive, negative, period):
    """Fundamental coefficient of the differential weight (positive - negative) / 2,
    which is (2/pi) sin(pi D) for ideal switches of duty D, and the duty D of an
    ideal switch with that coefficient."""
    coefficient = fundamental(t, (positive - negative) / 2, period)
    if not 0 < coefficient <= 2 / math.pi:
        raise MeasurementError(f"mixer coefficient {coefficient:.3f} out of range")
    return coefficient, math.asin(coefficient * math.pi / 2) / math.pi


def conversion_gain_db(transconductance, coefficient, transimpedance):
    """20 log(Gm c Zt / 2): Gm is the RF current into rfmix per available volt, c the
    mixer coefficient, (2/pi) sin(pi D) for ideal switches, and Zt the differential
    output over a current driven into one input and out of the other (twice RF)."""
    return gain_db(transconductance * coefficient * transimpedance / 2, 1.0)


def ripple_ratio_db(conversion_db, ripple_gains):
    """Conversion gain over the worst (largest) ripple gain, in dB."""
    gains = [float(g) for g in ripple_gains]
    if not gains or not all(g > 0 and math.isfinite(g) for g in gains):
        raise MeasurementError("ripple gains must be positive and finite")
    return conversion_db - gain_db(max(gains), 1.0)
