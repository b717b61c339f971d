import numpy as np
import pytest

from nowlip import measure
from nowlip.measure import MeasureError


def waveforms(offset_plus, offset_minus):
    time = np.linspace(0, 100e-9, 2001)
    tone = 0.05 * np.sin(2 * np.pi * 50e6 * time)
    return time, 1.05 + offset_plus + tone, 1.05 + offset_minus - tone


def test_common_mode_error_ignores_the_differential_tone():
    time, plus, minus = waveforms(0.012, 0.008)
    assert measure.common_mode_error(time, plus, minus, 1.05, 20e-9, 100e-9) == pytest.approx(0.010, abs=1e-9)


def test_common_mode_error_keeps_the_size_of_a_low_common_mode():
    time, plus, minus = waveforms(-0.030, -0.010)
    assert measure.common_mode_error(time, plus, minus, 1.05, 20e-9, 100e-9) == pytest.approx(0.020, abs=1e-9)


def test_common_mode_error_takes_the_worst_point_of_the_window():
    time, plus, minus = waveforms(0, 0)
    plus = plus + np.where(time > 60e-9, 0.04, 0.0)
    assert measure.common_mode_error(time, plus, minus, 1.05, 20e-9, 100e-9) == pytest.approx(0.02, abs=1e-9)
    assert measure.common_mode_error(time, plus, minus, 1.05, 10e-9, 50e-9) == pytest.approx(0.0, abs=1e-9)


def test_common_mode_error_outside_the_run_fails():
    time, plus, minus = waveforms(0, 0)
    with pytest.raises(MeasureError):
        measure.common_mode_error(time, plus, minus, 1.05, 50e-9, 150e-9)


def test_common_mode_error_of_garbled_input_fails():
    time, plus, minus = waveforms(0, 0)
    plus[5] = np.nan
    with pytest.raises(MeasureError):
        measure.common_mode_error(time, plus, minus, 1.05, 0, 50e-9)


def test_window_mean_removes_whole_tone_periods():
    time, plus, _ = waveforms(0.007, 0)
    assert measure.window_mean(time, plus, 20e-9, 100e-9) == pytest.approx(1.057, abs=1e-6)


def test_window_mean_weighs_time_not_points():
    time = np.concatenate([np.linspace(0, 50e-9, 1000, endpoint=False), np.linspace(50e-9, 100e-9, 11)])
    value = np.where(time < 50e-9, 1.0, 2.0)
    assert measure.window_mean(time, value, 0, 100e-9) == pytest.approx(1.5, abs=0.01)
