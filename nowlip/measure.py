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


def window_mean(time, value, start, stop, points=2000):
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
