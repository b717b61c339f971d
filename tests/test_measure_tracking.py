import numpy as np
import pytest

from nowlip import measure
from nowlip.measure import MeasureError


def chains(offsets, replica_error=0.0, points=5):
    """Eight main tails at six times the leg and a replica tail at 0.75 times, with relative errors."""
    leg = np.linspace(82e-6, 282e-6, points)
    main = [6 * leg * (1 + offset) for offset in offsets]
    replica = 0.75 * leg * (1 + replica_error)
    return main, replica


# Tracking of the mirror chains

def test_matched_chains_track_exactly():
    main, replica = chains([0.0] * 8)
    mean, cell = measure.tracking_pct(main, replica, 1.0)
    assert np.allclose(mean, 0, atol=1e-9)
    assert np.allclose(cell, 0, atol=1e-9)


def test_a_slow_replica_reads_positive():
    main, replica = chains([0.0] * 8, replica_error=-0.01)
    mean, _ = measure.tracking_pct(main, replica, 1.0)
    assert mean == pytest.approx(np.full(5, 100 * (1 / 0.99 - 1)), rel=1e-6)


def test_mean_and_worst_cell_differ():
    offsets = [0.02, -0.01, 0, 0, 0, 0, 0, 0]
    main, replica = chains(offsets)
    mean, cell = measure.tracking_pct(main, replica, 1.0)
    assert mean == pytest.approx(np.full(5, 0.125), rel=1e-6)
    assert cell == pytest.approx(np.full(5, 2.0), rel=1e-6)
    _, swapped = measure.tracking_pct(main[::-1], replica, 1.0)
    assert swapped == pytest.approx(cell)


def test_designed_ratio_is_divided_out():
    main, replica = chains([0.0] * 8, replica_error=-0.01)
    mean, _ = measure.tracking_pct(main, replica, np.full(5, 1 / 0.99))
    assert np.allclose(mean, 0, atol=1e-9)


def test_scale_of_eight_is_applied():
    main, replica = chains([0.0] * 8)
    mean, _ = measure.tracking_pct(main, replica, 1.0, scale=4)
    assert mean == pytest.approx(np.full(5, 100.0))


def test_tracking_rejects_a_reversed_current():
    main, replica = chains([0.0] * 8)
    with pytest.raises(MeasureError):
        measure.tracking_pct(main, -replica, 1.0)


def test_tracking_rejects_missing_or_garbled_input():
    main, replica = chains([0.0] * 8)
    with pytest.raises(MeasureError):
        measure.tracking_pct([], replica, 1.0)
    with pytest.raises(MeasureError):
        measure.tracking_pct(main, replica[:-1], 1.0)
    garbled = replica.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasureError):
        measure.tracking_pct(main, garbled, 1.0)
    with pytest.raises(MeasureError):
        measure.tracking_pct(main, replica, 0.0)


# Largest deviation

def test_largest_deviation_keeps_its_sign_in_both_orders():
    assert measure.largest_deviation([0.5, -2.0, 1.5]) == -2.0
    assert measure.largest_deviation([1.5, -2.0, 0.5][::-1]) == -2.0
    assert measure.largest_deviation([-0.5, 2.0, -1.5]) == 2.0
    assert measure.largest_deviation([-1.5, 2.0, -0.5]) == 2.0


def test_largest_deviation_needs_values():
    with pytest.raises(MeasureError):
        measure.largest_deviation([])
    with pytest.raises(MeasureError):
        measure.largest_deviation([1.0, float("inf")])


# Exponent of gm against current

def test_square_law_exponent_is_one_half():
    current = np.linspace(80e-6, 280e-6, 64)
    exponent = measure.gm_exponent(current, 3e-3 * np.sqrt(current / 1e-4))
    assert exponent == pytest.approx(np.full(64, 0.5), rel=1e-6)


def test_linear_exponent_is_one():
    current = np.geomspace(80e-6, 280e-6, 64)
    exponent = measure.gm_exponent(current, 20 * current)
    assert exponent == pytest.approx(np.full(64, 1.0), rel=1e-6)


def test_exponent_needs_a_rising_current():
    current = np.linspace(80e-6, 280e-6, 8)
    with pytest.raises(MeasureError):
        measure.gm_exponent(current[::-1], np.sqrt(current[::-1]))
    with pytest.raises(MeasureError):
        measure.gm_exponent(current, -np.sqrt(current))
