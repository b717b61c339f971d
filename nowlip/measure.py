"""Figures that the benches take from simulated waveforms and responses."""

import numpy as np


class MeasureError(ValueError):
    """The input does not hold what the measure needs."""


def _arrays(*columns, length=3):
    arrays = []
    for column in columns:
        try:
            array = np.asarray(column)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"not a numeric array: {error}") from None
        if array.ndim != 1 or array.size < length:
            raise MeasureError(f"need a 1-D array of at least {length} points, got shape {array.shape}")
        if not np.issubdtype(array.dtype, np.number) or not np.all(np.isfinite(array)):
            raise MeasureError("array holds non-numeric or non-finite values")
        arrays.append(array)
    if len({array.size for array in arrays}) > 1:
        raise MeasureError("arrays differ in length")
    return arrays


def _ascending(frequency):
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and strictly ascending")


# Frequency response

def f3db(frequency, response):
    """First frequency where |H| falls 3.01 dB below its value at the lowest frequency."""
    return level_crossing(frequency, response, 10 * np.log10(2))


def group_delay(frequency, response):
    """Group delay -d(phase)/d(omega) at each frequency, by central differences of the unwrapped phase."""
    frequency, response = _arrays(frequency, response)
    _ascending(frequency)
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * frequency)


def group_delay_variation(frequency, response, start=30e6, stop=None):
    """Largest |tau(f) - tau(start)| from start to stop (default f-3dB), in percent of tau(start)."""
    frequency, response = _arrays(frequency, response)
    stop = f3db(frequency, response) if stop is None else stop
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise MeasureError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {start:.3g} to {stop:.3g} Hz")
    delay = group_delay(frequency, response)
    reference = np.interp(np.log(start), np.log(frequency), delay)
    if reference <= 0:
        raise MeasureError("the group delay at the start frequency is not positive")
    inside = (frequency >= start) & (frequency <= stop)
    edge = np.interp(np.log(stop), np.log(frequency), delay)
    spread = np.abs(np.append(delay[inside], edge) - reference)
    return float(100 * spread.max() / reference)


def gain_db(frequency, response, at):
    """|H| in dB at one frequency, interpolated on a log axis."""
    frequency, response = _arrays(frequency, response)
    _ascending(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.3g} Hz is outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), 20 * np.log10(np.abs(response))))


def level_crossing(frequency, response, drop_db):
    """First frequency where |H| falls drop_db below its value at the lowest frequency."""
    frequency, response = _arrays(frequency, response)
    _ascending(frequency)
    gain = 20 * np.log10(np.abs(response))
    target = gain[0] - drop_db
    below = np.nonzero(gain < target)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"the response never falls {drop_db:g} dB below its low-frequency value")
    high = below[0]
    low = high - 1
    share = (gain[low] - target) / (gain[low] - gain[high])
    return float(np.exp(np.log(frequency[low]) + share * (np.log(frequency[high]) - np.log(frequency[low]))))


def biquad_fit(frequency, response):
    """f0 and Q of a second-order low-pass fitted to its magnitude at the -1 dB and -3 dB points.

    With x = f/f0, a low-pass biquad has |H(0)/H|^2 - 1 = x^2 (1/Q^2 - 2) + x^4, which the two
    points solve exactly.
    """
    first, third = level_crossing(frequency, response, 1.0), level_crossing(frequency, response, 3.0)
    m_first, m_third = 10 ** 0.1 - 1, 10 ** 0.3 - 1
    square = (m_first / first**2 - m_third / third**2) / (first**2 - third**2)
    inverse_f0_squared = np.sqrt(max(square, 0.0))
    # At the -1 dB point of a biquad x^2 is well above 0.05; below that the x^4 term is noise.
    if inverse_f0_squared * first**2 < 0.05:
        raise MeasureError("the magnitude is not that of a second-order low-pass")
    damping = (m_first / first**2 - first**2 * inverse_f0_squared**2) / inverse_f0_squared
    if damping + 2 <= 0:
        raise MeasureError("the magnitude gives no real Q")
    return float(1 / np.sqrt(inverse_f0_squared)), float(1 / np.sqrt(damping + 2))


# Loop gain

def phase_margin(frequency, loop_gain):
    """Phase margin in degrees, and the frequency, at the first unity crossing of a negative-feedback loop gain T.

    T is written so that the loop is stable when its phase lag at the crossing is under 180 degrees.
    Its phase at the lowest frequency must lie within 135 degrees of zero (an integrating loop
    starts near -90), so a loop gain of the wrong sign fails. The phase at the crossing is taken as
    a lag between 0 and 360 degrees, because a loop with a slow integrating path can wind its
    phase by a whole turn below the crossing.
    """
    frequency, loop_gain = _arrays(frequency, loop_gain)
    _ascending(frequency)
    magnitude = np.abs(loop_gain)
    start = np.degrees(np.angle(loop_gain[0]))
    if abs(start) > 135:
        raise MeasureError(f"the loop gain starts at {start:.0f} degrees: the feedback is positive or its sign is swapped")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below 1 in the sweep")
    high = below[0]
    low = high - 1
    share = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    pair = np.degrees(np.unwrap(np.angle(loop_gain[low:high + 1])))
    crossing_phase = pair[0] + share * (pair[1] - pair[0])
    lag = -np.mod(-crossing_phase, 360.0)
    crossing = np.exp(np.log(frequency[low]) + share * (np.log(frequency[high]) - np.log(frequency[low])))
    return float(180 + lag), float(crossing)


def tian_loop_gain(voltage_run_current, voltage_run_voltage, current_run_current, current_run_voltage):
    """Loop gain from the two AC runs of a Tian probe.

    The probe is a voltage source from the injection node (its + terminal) to the rest of the loop,
    and a current source into the injection node. The first run drives the voltage source, the
    second the current source. Each run gives the probe source's current and the injection node's
    voltage.
    """
    iv, vv, ii, vi = _arrays(voltage_run_current, voltage_run_voltage, current_run_current, current_run_voltage)
    return -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))


# Waveforms

def _uniform(time, value, start, stop, points):
    time, value = _arrays(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run {time[0]:.4g} to {time[-1]:.4g} s")
    grid = np.linspace(start, stop, points, endpoint=False)
    return np.interp(grid, time, value)


def harmonics(time, value, frequency, periods, stop=None, count=5):
    """Amplitudes of the fundamental and its harmonics over whole periods that end at stop.

    The amplitudes are a least-squares fit of a mean and count harmonics to the simulator's own
    time points in the window, so no interpolation between uneven steps enters the spectrum.
    """
    time, value = _arrays(time, value)
    if periods < 1 or frequency <= 0:
        raise MeasureError("need at least one whole period of a positive frequency")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    stop = time[-1] if stop is None else stop
    start = stop - periods / frequency
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * count * periods:
        raise MeasureError(f"only {np.count_nonzero(inside)} points in the window, too few for {count} harmonics")
    phase = 2 * np.pi * frequency * time[inside]
    basis = [np.ones_like(phase)]
    for order in range(1, count + 1):
        basis += [np.cos(order * phase), np.sin(order * phase)]
    weights, *_ = np.linalg.lstsq(np.column_stack(basis), value[inside], rcond=None)
    return np.hypot(weights[1::2], weights[2::2])


def hd3_dbc(time, value, frequency, periods, stop=None):
    """Third harmonic relative to the fundamental, in dBc."""
    amplitudes = harmonics(time, value, frequency, periods, stop)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(max(amplitudes[2], 1e-30) / amplitudes[0]))


def tone_gain_db(time, source, output, frequency, periods, stop=None):
    """Ratio of the output's fundamental to the source's, in dB."""
    into = harmonics(time, source, frequency, periods, stop)[0]
    out = harmonics(time, output, frequency, periods, stop)[0]
    if into <= 0:
        raise MeasureError("the source carries no tone")
    return float(20 * np.log10(out / into))


def crossings(time, value, level, rising=True):
    """Every time the waveform crosses level in the given direction, interpolated."""
    time, value = _arrays(time, value, length=2)
    above = value > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def crossing(time, value, level, rising=True, after=None):
    """First time the waveform crosses level in the given direction, at or after 'after'."""
    found = crossings(time, value, level, rising)
    start = np.asarray(time)[0] if after is None else after
    found = found[found >= start]
    if found.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:.4g} s")
    return float(found[0])


def calibration_cycles(time, reset, done, clock, level, after=None):
    """Reference cycles from the rise of reset to the rise of done, counted by the clock's rising edges.

    A cycle is counted for each rising clock edge after reset rises, up to and including the edge
    that raises done, which is the last edge at or before done crosses its threshold. With 'after',
    the first release of reset at or after that time counts.
    """
    released = crossing(time, reset, level, after=after)
    finished = crossing(time, done, level, after=released)
    edges = crossings(time, clock, level)
    counted = np.count_nonzero((edges > released) & (edges <= finished))
    if counted == 0:
        raise MeasureError("no clock edge between the release of reset and done")
    return int(counted)


def settling_time(time, value, tolerance, after):
    """Time from 'after' until the waveform last leaves a band of +-tolerance around its final value (0 if never).

    The final value is the last point's, so the waveform must stay in the band for the last tenth of the run.
    """
    time, value = _arrays(time, value)
    final = value[-1]
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band means nothing")
    if not time[0] <= after <= time[-1]:
        raise MeasureError(f"{after:.4g} s lies outside the run")
    outside = np.nonzero(np.abs(value / final - 1) > tolerance)[0]
    last = time[outside[-1] + 1] if outside.size else time[0]
    if last > time[-1] - 0.1 * (time[-1] - time[0]):
        raise MeasureError("the waveform has not settled by the last tenth of the run")
    return float(max(last - after, 0.0))


def power_mw(time, currents_and_volts, start, stop):
    """Mean power from supply currents (A, into the circuit) and their voltages, over a window, in mW."""
    total = 0.0
    for current, volts in currents_and_volts:
        samples = _uniform(time, current, start, stop, 2000)
        total += float(np.mean(samples)) * volts
    return 1e3 * total


# Static DAC figures

def dac_figures(currents):
    """DNL (worst |DNL|), INL (worst |INL|), both in end-point LSB, and whether every step rises."""
    (currents,) = _arrays(currents, length=4)
    if currents.size & (currents.size - 1):
        raise MeasureError("a binary DAC has a power-of-two number of codes")
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if lsb == 0:
        raise MeasureError("the end points are equal")
    steps = np.diff(currents) / lsb
    line = currents[0] + lsb * np.arange(currents.size)
    return {
        "dnl_lsb": float(np.max(np.abs(steps - 1))),
        "inl_lsb": float(np.max(np.abs((currents - line) / lsb))),
        "monotonic": int(np.all(np.diff(currents) * np.sign(lsb) > 0)),
    }


def common_mode_error(time, plus, minus, reference, start, stop):
    """Largest distance of (plus + minus)/2 from reference over the window, in volts, from the simulator's own points."""
    time, plus, minus = _arrays(time, plus, minus)
    inside = (time >= start) & (time <= stop)
    if not time[0] <= start < stop <= time[-1] or np.count_nonzero(inside) < 3:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds too few points of the run")
    return float(np.max(np.abs((plus[inside] + minus[inside]) / 2 - reference)))


def window_mean(time, value, start, stop, points=4000):
    """Mean of a waveform over a window, on an even grid so that uneven time steps don't weigh it."""
    return float(np.mean(_uniform(time, value, start, stop, points)))


def worst(values, bound, above=True):
    """The value of a list that lies nearest to, or furthest past, a bound."""
    if len(values) == 0:
        raise MeasureError("nothing to pick from")
    values = [float(value) for value in values]
    if not all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return min(values) if above else max(values)


def common_mode_error_mv(time, positive, negative, start, stop, reference=1.05):
    """Mean of (positive + negative) / 2 over the window, less reference, in millivolts."""
    time, positive, negative = _arrays(time, positive, negative)
    return 1e3 * (window_mean(time, (positive + negative) / 2, start, stop) - reference)


# Tracking of the tail mirrors

def tracking_pct(main_tails, replica_tail, designed_ratio, scale=8):
    """Deviation in percent of the main tails' current from scale times the replica's, net of the designed ratio.

    main_tails holds one array a tail, replica_tail and designed_ratio one value a point (designed_ratio
    may be a scalar). Gives the deviation of the tails' mean and that of the worst single tail, each
    a point, with its sign.
    """
    if len(main_tails) == 0:
        raise MeasureError("no main tail given")
    columns = _arrays(*main_tails, replica_tail, length=1)
    tails, replica = np.vstack(columns[:-1]), columns[-1]
    ratio = np.broadcast_to(np.asarray(designed_ratio, dtype=float), replica.shape)
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise MeasureError("the designed ratio must be positive and finite")
    if np.any(replica <= 0) or np.any(tails <= 0):
        raise MeasureError("a tail current is not positive: check the current's sign or a dead mirror")
    deviation = 100 * (tails / (scale * replica * ratio) - 1)
    mean = 100 * (tails.mean(axis=0) / (scale * replica * ratio) - 1)
    cell = deviation[np.argmax(np.abs(deviation), axis=0), np.arange(replica.size)]
    return mean, cell


def largest_deviation(values):
    """The value of largest magnitude, with its sign."""
    (values,) = _arrays(values, length=1)
    return float(values[np.argmax(np.abs(values))])


def gm_exponent(current, gm):
    """Local slope of log gm against log current, one value a point (0.5 for square law, 1 in weak inversion)."""
    current, gm = _arrays(current, gm)
    if np.any(current <= 0) or np.any(gm <= 0):
        raise MeasureError("currents and gm must be positive")
    if np.any(np.diff(current) <= 0):
        raise MeasureError("the current must rise from point to point")
    return np.gradient(np.log(gm), np.log(current))


# References and their start-up

def running_mean(time, value, window, points=4000):
    """Mean of the waveform over the preceding window at each point of a uniform grid, from time[0] + window to the end."""
    time, value = _arrays(time, value)
    if window <= 0 or time[-1] - time[0] <= window:
        raise MeasureError("the window must be positive and shorter than the run")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    fine = np.linspace(time[0], time[-1], max(points, int(20 * (time[-1] - time[0]) / window)))
    samples = np.interp(fine, time, value)
    step = fine[1] - fine[0]
    width = max(int(round(window / step)), 1)
    sums = np.concatenate(([0.0], np.cumsum(samples)))
    means = (sums[width:] - sums[:-width]) / width
    return fine[width - 1:], means


def settling_band(time, value, target, band, after, stop=None):
    """Time from 'after' until the waveform last leaves target +- band at or before stop (0 if it never does).

    The waveform must lie inside the band at stop, or it has not settled at all.
    """
    time, value = _arrays(time, value)
    stop = time[-1] if stop is None else stop
    if band <= 0:
        raise MeasureError("the band must be positive")
    if not time[0] <= after < stop <= time[-1]:
        raise MeasureError(f"{after:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= after) & (time <= stop)
    outside = np.nonzero(inside & (np.abs(value - target) > band))[0]
    if abs(np.interp(stop, time, value) - target) > band:
        raise MeasureError(f"the waveform is outside {target:.4g} +- {band:.3g} at {stop:.4g} s")
    if outside.size == 0:
        return 0.0
    return float(time[min(outside[-1] + 1, time.size - 1)] - after)


def tap_droop(time, difference, gate_times, start, stop, lead=20e-12):
    """Tap difference where the charge phases end against its mean, over start to stop.

    gate_times are the instants where a top-plate switch opens and its half of Cs keeps the tap
    difference. Returns the mean of the difference sampled lead before each of those instants,
    its mean over the window, and the droop 100 (sampled - mean) / sampled in percent.
    """
    time, difference = _arrays(time, difference)
    gate_times = np.asarray(gate_times, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    taken = gate_times[(gate_times - lead >= start) & (gate_times <= stop)]
    if taken.size < 4:
        raise MeasureError(f"only {taken.size} charge-phase ends in the window")
    sampled = float(np.mean(np.interp(taken - lead, time, difference)))
    mean = float(np.mean(_uniform(time, difference, start, stop, 20000)))
    if sampled == 0:
        raise MeasureError("the sampled tap difference is zero")
    return sampled, mean, 100 * (sampled - mean) / sampled


def average(time, value, start, stop):
    """Mean of the waveform over start to stop."""
    return float(np.mean(_uniform(time, value, start, stop, 20000)))


# Clock phases

def gaps(time, first, second, level, after=None):
    """Each interval from a rising crossing of first (its switch opens) to the next falling crossing of second (the other closes)."""
    opened = crossings(time, first, level, rising=True)
    closed = crossings(time, second, level, rising=False)
    start = np.asarray(time)[0] if after is None else after
    found = []
    for moment in opened[opened >= start]:
        later = closed[closed > moment]
        if later.size:
            found.append(later[0] - moment)
    if not found:
        raise MeasureError("no phase edge is followed by the other phase")
    return np.array(found)


def switching_margins(time, triggers, followers, deadlines, level, span):
    """Time left between the last switching of any follower after each trigger and the first falling deadline crossing after it.

    For every trigger, the followers' crossings of level within span after it are found. A
    trigger after which no follower switches is skipped. The deadline is the earliest falling
    crossing of any of the deadline waveforms after the trigger. A negative margin means that a
    follower switched after the deadline.
    """
    moved = [crossings(time, wave, level, True) for wave in followers] + [crossings(time, wave, level, False) for wave in followers]
    ends = [crossings(time, wave, level, False) for wave in deadlines]
    margins = []
    for trigger in np.asarray(triggers, dtype=float):
        last = [found[(found >= trigger) & (found <= trigger + span)] for found in moved]
        last = np.concatenate(last)
        if last.size == 0:
            continue
        after = np.concatenate([found[found > trigger] for found in ends])
        if after.size == 0:
            raise MeasureError(f"no deadline edge after {trigger:.4g} s")
        margins.append(after.min() - last.max())
    if not margins:
        raise MeasureError("no follower switched after any trigger")
    return np.array(margins)


def lags(events, responses, span):
    """Time from each event to the first response after it, for the events that get one within span."""
    events, responses = np.asarray(events, dtype=float), np.asarray(responses, dtype=float)
    found = []
    for moment in events:
        later = responses[(responses >= moment) & (responses <= moment + span)]
        if later.size:
            found.append(later.min() - moment)
    if not found:
        raise MeasureError(f"no response within {span:.3g} s of any event")
    return np.array(found)
