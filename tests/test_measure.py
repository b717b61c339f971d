import numpy as np
import pytest

from nowlip import measure
from nowlip.measure import MeasureError


def biquad(frequency, f0, q):
    s = 2j * np.pi * frequency / (2 * np.pi * f0)
    return 1 / (s * s + s / q + 1)


def sweep(start=1e6, stop=5e9, points=4001):
    return np.logspace(np.log10(start), np.log10(stop), points)


# Frequency response

def test_f3db_of_first_order_pole():
    frequency = sweep()
    response = 1 / (1 + 1j * frequency / 300e6)
    assert measure.f3db(frequency, response) == pytest.approx(300e6, rel=2e-3)


def test_f3db_of_two_equal_biquads_is_0561_f0():
    frequency = sweep()
    response = biquad(frequency, 532e6, 0.577) ** 2
    assert measure.f3db(frequency, response) / 532e6 == pytest.approx(0.561, abs=0.002)


def test_f3db_needs_a_falling_response():
    frequency = sweep()
    with pytest.raises(MeasureError):
        measure.f3db(frequency, np.ones_like(frequency))


def test_group_delay_of_analytic_biquad():
    f0, q = 532e6, 0.577
    frequency = sweep()
    delay = measure.group_delay(frequency, biquad(frequency, f0, q))
    omega, omega0 = 2 * np.pi * frequency, 2 * np.pi * f0
    ratio = omega / omega0
    exact = (1 + ratio**2) / (q * omega0 * ((1 - ratio**2) ** 2 + (ratio / q) ** 2))
    inside = frequency < 2e9
    assert np.allclose(delay[inside], exact[inside], rtol=2e-3)
    assert delay[0] == pytest.approx(1 / (q * omega0), rel=1e-3)


def test_group_delay_variation_of_two_q0577_sections():
    frequency = sweep()
    response = biquad(frequency, 532e6, 0.577) ** 2
    assert measure.group_delay_variation(frequency, response) == pytest.approx(7.0, abs=0.3)


def test_group_delay_variation_grows_as_q_falls():
    frequency = sweep()
    low = measure.group_delay_variation(frequency, biquad(frequency, 532e6, 0.577 * 0.96) ** 2)
    assert low > 8.5


def test_group_delay_of_swapped_sign_phase_fails():
    frequency = sweep()
    with pytest.raises(MeasureError):
        measure.group_delay_variation(frequency, np.conj(biquad(frequency, 532e6, 0.577)))


def test_sweep_must_cover_the_band():
    frequency = sweep(start=100e6)
    with pytest.raises(MeasureError):
        measure.group_delay_variation(frequency, biquad(frequency, 532e6, 0.577) ** 2)


def test_gain_at_a_frequency():
    frequency = sweep()
    response = 0.5 / (1 + 1j * frequency / 1e9)
    assert measure.gain_db(frequency, response, 1e6) == pytest.approx(-6.02, abs=0.01)


# Loop gain

def two_pole_loop(frequency, gain=1000, first=1e6, second=200e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    frequency = sweep(1e3, 1e11, 20001)
    margin, crossing = measure.phase_margin(frequency, two_pole_loop(frequency))
    # |T| = 1 solved exactly for the two poles
    omega = np.sqrt((-(1 / 1e6**2 + 1 / 200e6**2) + np.sqrt((1 / 1e6**2 + 1 / 200e6**2) ** 2 + 4 * (1000**2 - 1) / (1e6 * 200e6) ** 2)) / (2 / (1e6 * 200e6) ** 2))
    exact = 180 - np.degrees(np.arctan(omega / 1e6) + np.arctan(omega / 200e6))
    assert crossing == pytest.approx(omega, rel=2e-3)
    assert margin == pytest.approx(exact, abs=0.2)


def test_phase_margin_refuses_positive_feedback():
    frequency = sweep(1e3, 1e11)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -two_pole_loop(frequency))


def test_phase_margin_needs_a_crossing():
    frequency = sweep(1e3, 1e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole_loop(frequency, gain=1e9, first=1e3))


def test_tian_probe_recovers_loop_gain():
    # Inverting transconductor g from node y to node x, x loaded by zx and y by zy, probe from x to y.
    frequency = sweep(1e3, 1e10, 200)
    omega = 2 * np.pi * frequency
    g = 10e-3
    zx = 1 / (1e-3 + 1j * omega * 1e-12)
    zy = 1 / (2e-4 + 1j * omega * 0.2e-12)
    runs = []
    for source in ([1, 0, 0], [0, -1, 0]):
        # Unknowns v(x), v(y) and the probe current from x to y:
        # v(x) - v(y) = V, KCL at x with injected current I, KCL at y.
        solved = [np.linalg.solve(np.array([[1, -1, 0], [-1 / a, -g, -1], [0, -1 / b, 1]]), np.array(source, dtype=complex))
                  for a, b in zip(zx, zy)]
        runs.append(np.array(solved))
    voltage_run, current_run = runs
    loop_gain = measure.tian_loop_gain(voltage_run[:, 2], voltage_run[:, 0], current_run[:, 2], current_run[:, 0])
    assert np.allclose(loop_gain, g * zx * zy / (zx + zy), rtol=1e-6)


# Waveforms

def tone(time, amplitude, frequency, third=0.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase) + third * np.sin(3 * 2 * np.pi * frequency * time + 1.1)


def uneven_time(stop, points, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, points)
    return np.concatenate([[0], np.cumsum(steps) / steps.sum() * stop])


def test_hd3_of_known_third_harmonic():
    time = uneven_time(200e-9, 40000)
    value = tone(time, 0.1, 50e6, third=0.1 * 10 ** (-42 / 20))
    assert measure.hd3_dbc(time, value, 50e6, 4) == pytest.approx(-42, abs=0.2)


def test_hd3_with_offset_and_second_harmonic():
    time = uneven_time(200e-9, 40000)
    value = 0.7 + tone(time, 0.1, 50e6, third=0.1 * 10 ** (-36 / 20)) + 0.01 * np.sin(2 * np.pi * 100e6 * time)
    assert measure.hd3_dbc(time, value, 50e6, 4) == pytest.approx(-36, abs=0.2)


def test_tone_gain_in_both_orders():
    time = uneven_time(200e-9, 40000)
    source = tone(time, 0.1, 50e6)
    output = tone(time, 0.05, 50e6, phase=1.0)
    assert measure.tone_gain_db(time, source, output, 50e6, 4) == pytest.approx(-6.02, abs=0.02)
    assert measure.tone_gain_db(time, output, source, 50e6, 4) == pytest.approx(6.02, abs=0.02)


def test_window_outside_run_fails():
    time = np.linspace(0, 50e-9, 1000)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(time, tone(time, 0.1, 50e6), 50e6, 4)


def clock_wave(time, period=10e-9, edge=50e-12):
    phase = np.mod(time, period)
    return np.clip(np.where(phase < period / 2, phase / edge, (period - phase) / edge), 0, 1) * 1.8


def test_calibration_cycles_counts_clock_edges():
    time = np.arange(0, 1200e-9, 5e-12)
    clock = clock_wave(time)
    reset = np.where(time > 7.3e-9, 1.8, 0.0)
    # done rises 0.4 ns after the 75th rising edge that follows the release
    done_at = 75 * 10e-9 + 0.4e-9
    done = np.where(time > done_at, 1.8, 0.0)
    assert measure.calibration_cycles(time, reset, done, clock, 0.9) == 75


def test_second_calibration_counts_from_the_second_release():
    time = np.arange(0, 2100e-9, 5e-12)
    clock = clock_wave(time)
    # released at 7.3 ns, done after 75 edges, reset again from 900 to 1403.3 ns, done 60 edges later
    reset = np.where((time > 7.3e-9) & ((time < 900e-9) | (time > 1403.3e-9)), 1.8, 0.0)
    done = np.where(((time > 750.4e-9) & (time < 901e-9)) | (time > 2000.4e-9), 1.8, 0.0)
    assert measure.calibration_cycles(time, reset, done, clock, 0.9) == 75
    assert measure.calibration_cycles(time, reset, done, clock, 0.9, after=1000e-9) == 60


def test_calibration_without_done_fails():
    time = np.arange(0, 300e-9, 5e-12)
    with pytest.raises(MeasureError):
        measure.calibration_cycles(time, np.full_like(time, 1.8) * (time > 5e-9), np.zeros_like(time), clock_wave(time), 0.9)


def test_power_from_supply_currents():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 5e-3)
    assert measure.power_mw(time, [(current, 1.8), (current / 5, 1.8)], 10e-9, 90e-9) == pytest.approx(10.8, rel=1e-6)


# DAC

def test_ideal_dac():
    figures = measure.dac_figures(49e-6 + np.arange(64) * 120e-6 / 63)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"] == 1


def test_dac_with_weak_msb_in_both_directions():
    codes = np.arange(64)
    weights = np.array([1, 2, 4, 8, 16, 31.2])
    currents = np.array([sum(weights[bit] for bit in range(6) if code >> bit & 1) for code in codes], dtype=float)
    figures = measure.dac_figures(currents)
    lsb = (currents[-1] - currents[0]) / 63
    assert figures["dnl_lsb"] == pytest.approx(abs((currents[32] - currents[31]) / lsb - 1), rel=1e-9)
    assert figures["dnl_lsb"] > 0.7
    reversed_figures = measure.dac_figures(currents[::-1])
    assert reversed_figures["dnl_lsb"] == pytest.approx(figures["dnl_lsb"], rel=1e-9)
    assert reversed_figures["monotonic"] == 1


def test_dac_not_monotonic():
    currents = np.arange(64, dtype=float)
    currents[32] = currents[31] - 0.1
    assert measure.dac_figures(currents)["monotonic"] == 0


# Picking a worst value

def test_worst_in_both_orders():
    assert measure.worst([3.0, 1.0, 2.0], 0, above=True) == 1.0
    assert measure.worst([1.0, 3.0, 2.0][::-1], 0, above=True) == 1.0
    assert measure.worst([3.0, 1.0, 2.0], 0, above=False) == 3.0
    assert measure.worst([2.0, 1.0, 3.0], 0, above=False) == 3.0


# Missing or garbled input

@pytest.mark.parametrize("frequency, response", [
    ([], []),
    (["a", "b", "c"], [1, 2, 3]),
    ([1e6, 2e6, 3e6], [1, np.nan, 0.1]),
    ([1e6, 2e6, 3e6], [1, 0.5]),
    ([3e6, 2e6, 1e6], [1, 0.5, 0.1]),
    (None, None),
])
def test_garbled_response_fails(frequency, response):
    with pytest.raises(MeasureError):
        measure.f3db(frequency, response)


def test_garbled_dac_fails():
    with pytest.raises(MeasureError):
        measure.dac_figures(np.arange(63, dtype=float))
    with pytest.raises(MeasureError):
        measure.dac_figures(np.ones(64))


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([], 0)


# Biquad fit

@pytest.mark.parametrize("f0, q", [(532e6, 0.577), (475e6, 0.62), (345e6, 0.9)])
def test_biquad_fit_recovers_f0_and_q(f0, q):
    frequency = sweep()
    fitted_f0, fitted_q = measure.biquad_fit(frequency, 0.98 * biquad(frequency, f0, q))
    assert fitted_f0 == pytest.approx(f0, rel=2e-3)
    assert fitted_q == pytest.approx(q, rel=2e-3)


def test_biquad_fit_refuses_a_first_order_response():
    frequency = sweep()
    with pytest.raises(MeasureError):
        measure.biquad_fit(frequency, 1 / (1 + 1j * frequency / 300e6))


def test_phase_margin_of_loop_with_integrating_path():
    # A slow integrator in parallel with the main path winds the phase by a turn below the crossing.
    frequency = sweep(1e3, 1e10, 4001)
    s = 2j * np.pi * frequency
    loop = two_pole_loop(frequency, gain=100, first=1e5, second=200e6) * (1 + 2 * np.pi * 1e4 / s)
    margin, _ = measure.phase_margin(frequency, loop)
    direct, _ = measure.phase_margin(frequency, two_pole_loop(frequency, gain=100, first=1e5, second=200e6))
    assert margin == pytest.approx(direct, abs=1.0)
    assert 0 < margin < 180


def test_phase_margin_turns_negative_for_an_unstable_loop():
    frequency = sweep(1e3, 1e11, 20001)
    s = 1j * frequency
    loop = 1e4 / ((1 + s / 1e5) * (1 + s / 1e7) * (1 + s / 2e7))
    margin, _ = measure.phase_margin(frequency, loop)
    assert margin < 0


def test_hd3_exact_on_sparse_uneven_steps():
    # About 25 points a period, as the simulator takes at half-nanosecond steps
    time = uneven_time(200e-9, 400, seed=5)
    value = tone(time, 0.1, 50e6, third=0.1 * 10 ** (-45 / 20))
    assert measure.hd3_dbc(time, value, 50e6, 4) == pytest.approx(-45, abs=0.05)


def test_too_few_points_fail():
    time = np.linspace(0, 200e-9, 60)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(time, tone(time, 0.1, 50e6), 50e6, 4)


# Settling

def test_settling_time_of_exponential():
    time = np.linspace(0, 2e-6, 20001)
    value = 10e-6 * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / 50e-9))
    # within 2% after 50 ns * ln(50) from the start at 100 ns
    assert measure.settling_time(time, value, 0.02, 100e-9) == pytest.approx(50e-9 * np.log(50), rel=2e-3)


def test_settling_picks_the_last_excursion_in_both_orders():
    time = np.linspace(0, 1e-6, 1001)
    value = np.ones_like(time)
    value[200] = 1.5
    value[600] = 0.5
    assert measure.settling_time(time, value, 0.02, 0) == pytest.approx(601e-9, rel=1e-6)
    value[200], value[600] = 0.5, 1.5
    assert measure.settling_time(time, value, 0.02, 0) == pytest.approx(601e-9, rel=1e-6)


def test_unsettled_waveform_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.sin(2e7 * time) + 0.01 * (time > 0.99e-6), 0.02, 0)
