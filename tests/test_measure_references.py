import numpy as np
import pytest

from nowlip import measure
from nowlip.measure import MeasureError


def ripple(time, period=10e-9, depth=1e-3, level=0.05):
    """A tap difference that drops by depth at each half-period edge and recovers linearly."""
    phase = np.mod(time, period / 2) / (period / 2)
    return level - depth * (1 - phase)


# Running mean and average

def test_running_mean_removes_a_whole_period_ripple():
    time = np.linspace(0, 200e-9, 20001)
    value = 1.0 + 0.1 * np.sin(2 * np.pi * time / 10e-9)
    grid, mean = measure.running_mean(time, value, 10e-9)
    assert grid[0] == pytest.approx(10e-9, abs=0.1e-9)
    assert np.max(np.abs(mean - 1.0)) < 2e-3


def test_running_mean_needs_a_window_inside_the_run():
    time = np.linspace(0, 5e-9, 100)
    with pytest.raises(MeasureError):
        measure.running_mean(time, np.ones_like(time), 10e-9)


def test_average_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.average(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0, rel=1e-3)


# Settling in an absolute band

def test_settling_band_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    value = 1.05 - 0.5 * np.exp(-time / 100e-9)
    # 0.5 exp(-t/tau) = 10 mV at t = tau ln 50
    expected = 100e-9 * np.log(50) - 50e-9
    assert measure.settling_band(time, value, 1.05, 10e-3, 50e-9) == pytest.approx(expected, rel=2e-3)


def test_settling_band_counts_a_late_excursion():
    time = np.linspace(0, 1e-6, 10001)
    value = np.full_like(time, 1.05)
    value[(time > 600e-9) & (time < 620e-9)] = 1.08
    assert measure.settling_band(time, value, 1.05, 10e-3, 100e-9) == pytest.approx(520e-9, abs=0.2e-9)
    assert measure.settling_band(time, value, 1.05, 10e-3, 100e-9, stop=500e-9) == 0.0


def test_settling_band_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settling_band(time, np.full_like(time, 1.0), 1.05, 10e-3, 100e-9)


def test_settling_band_refuses_a_garbled_input():
    time = np.linspace(0, 1e-6, 1001)
    value = np.full_like(time, 1.05)
    value[10] = np.nan
    with pytest.raises(MeasureError):
        measure.settling_band(time, value, 1.05, 10e-3, 100e-9)


# Tap droop

def test_tap_droop_of_a_sawtooth():
    time = np.linspace(0, 1e-6, 200001)
    difference = ripple(time)
    ends = np.arange(5e-9, 1e-6, 5e-9)
    sampled, mean, droop = measure.tap_droop(time, difference, ends, 0.2e-6, 0.8e-6, lead=20e-12)
    # just before an edge the sawtooth is back at 50 mV, its mean is 0.5 mV lower
    assert sampled == pytest.approx(0.05, abs=1e-5)
    assert mean == pytest.approx(0.0495, abs=5e-6)
    assert droop == pytest.approx(1.0, abs=0.02)


def test_tap_droop_sign_follows_the_ripple():
    time = np.linspace(0, 1e-6, 200001)
    ends = np.arange(5e-9, 1e-6, 5e-9)
    _, _, rising = measure.tap_droop(time, 0.1 - ripple(time), ends, 0.2e-6, 0.8e-6)
    assert rising < 0


def test_tap_droop_needs_phase_ends_in_the_window():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.tap_droop(time, ripple(time), [0.1e-6], 0.2e-6, 0.8e-6)


# Clock phases

def square(time, period, high_from, high_to, vdd=1.8):
    phase = np.mod(time, period)
    return np.where((phase >= high_from) & (phase < high_to), vdd, 0.0)


def test_gaps_between_two_phases():
    time = np.linspace(0, 100e-9, 1000001)
    # first high (its switch off) from 5 to 10 ns, second low (its switch on) from 5.4 to 9.7 ns
    first = square(time, 10e-9, 5e-9, 10e-9)
    second = 1.8 - square(time, 10e-9, 5.4e-9, 9.7e-9)
    found = measure.gaps(time, first, second, 0.9, after=10e-9)
    assert found.min() == pytest.approx(0.4e-9, abs=2e-12)


def test_lags_take_the_first_response():
    assert measure.lags([1.0, 2.0], [1.3, 1.5, 2.2], 0.4) == pytest.approx([0.3, 0.2])
    with pytest.raises(MeasureError):
        measure.lags([1.0], [2.0], 0.5)


def test_switching_margin_before_and_after_the_deadline():
    time = np.linspace(0, 40e-9, 400001)
    triggers = [10e-9, 20e-9, 30e-9]
    # a follower toggles 1.0 ns after each trigger, the deadline falls 1.3 ns after it
    follower = np.where(np.mod(time - 1e-9, 20e-9) < 10e-9, 1.8, 0.0)
    deadline = 1.8 - square(time, 10e-9, 1.3e-9, 5e-9)
    margins = measure.switching_margins(time, triggers, [follower], [deadline], 0.9, 3e-9)
    assert margins.min() == pytest.approx(0.3e-9, abs=2e-12)
    late = 1.8 - square(time, 10e-9, 0.8e-9, 5e-9)
    margins = measure.switching_margins(time, triggers, [follower], [late], 0.9, 3e-9)
    assert margins.max() == pytest.approx(-0.2e-9, abs=2e-12)


def test_switching_margin_takes_the_earliest_deadline_in_either_order():
    time = np.linspace(0, 40e-9, 400001)
    follower = np.where(np.mod(time - 1e-9, 20e-9) < 10e-9, 1.8, 0.0)
    early = 1.8 - square(time, 10e-9, 1.2e-9, 5e-9)
    later = 1.8 - square(time, 10e-9, 1.6e-9, 5e-9)
    for deadlines in ([early, later], [later, early]):
        margins = measure.switching_margins(time, [10e-9, 20e-9], [follower], deadlines, 0.9, 3e-9)
        assert margins.min() == pytest.approx(0.2e-9, abs=2e-12)


def test_switching_margin_needs_a_follower_that_moves():
    time = np.linspace(0, 40e-9, 4001)
    still = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.switching_margins(time, [10e-9], [still], [still + 1.8], 0.9, 3e-9)
