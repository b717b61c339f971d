import importlib.util
from pathlib import Path

import numpy as np
import pytest

from nowlip import measure
from nowlip.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def load_post():
    spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    return post


def uneven_time(stop, points, seed=5):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate([[0], np.cumsum(steps) / steps.sum() * stop])


def write_real(path, time, columns):
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)


def write_complex(path, frequency, columns):
    rows = np.column_stack([value for column in columns for value in (frequency, column.real, column.imag)])
    np.savetxt(path, rows)


# Window means

def test_window_mean_of_offset_tone():
    time = uneven_time(1e-6, 20000)
    value = 0.2 + 0.05 * np.sin(2 * np.pi * 50e6 * time + 0.4)
    assert measure.window_mean(time, value, 0.2e-6, 0.8e-6) == pytest.approx(0.2, abs=1e-5)


def test_window_mean_weighs_by_time_not_by_sample():
    # 900 samples at 0 in the first half and 10 at 1 in the second: the mean is a half.
    time = np.concatenate([np.linspace(0, 0.5, 900, endpoint=False), np.linspace(0.5, 1, 10)])
    value = (time >= 0.5).astype(float)
    assert measure.window_mean(time, value, 0.0, 1.0) == pytest.approx(0.5, abs=0.01)


def test_common_mode_error_sign_and_scale():
    time = uneven_time(1e-6, 5000)
    swing = 0.1 * np.sin(2 * np.pi * 20e6 * time)
    assert measure.common_mode_error_mv(time, 1.10 + swing, 1.10 - swing, 0.1e-6, 0.9e-6) == pytest.approx(50, abs=0.05)
    assert measure.common_mode_error_mv(time, 1.00 + swing, 1.00 - swing, 0.1e-6, 0.9e-6) == pytest.approx(-50, abs=0.05)
    # A differential signal alone is no common-mode error.
    assert measure.common_mode_error_mv(time, 1.35 + 0 * time, 0.75 + 0 * time, 0.1e-6, 0.9e-6) == pytest.approx(0, abs=1e-9)


def test_common_mode_error_of_a_step_reads_the_window_only():
    time = np.linspace(0, 2e-6, 2001)
    positive = np.where(time < 1e-6, 1.3, 1.06)
    negative = positive.copy()
    assert measure.common_mode_error_mv(time, positive, negative, 1.5e-6, 1.9e-6) == pytest.approx(10, abs=1e-6)
    assert measure.common_mode_error_mv(time, positive, negative, 0.1e-6, 0.5e-6) == pytest.approx(250, abs=1e-6)


@pytest.mark.parametrize("start, stop", [(-1e-9, 0.5e-6), (0.5e-6, 2e-6), (0.6e-6, 0.5e-6)])
def test_window_outside_the_run_fails(start, stop):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.common_mode_error_mv(time, time, time, start, stop)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.common_mode_error_mv(time, np.ones(100), np.ones(101), 0, 1e-6)
    broken = np.ones(101)
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        measure.common_mode_error_mv(time, broken, np.ones(101), 0, 1e-6)


# cm_startup figures

def cm_startup_file(path, levels):
    time = np.linspace(0, 10.4e-6, 20801)
    columns = []
    for level in levels:
        columns += [level + 0.05 * np.sin(2 * np.pi * 50e6 * time), level - 0.05 * np.sin(2 * np.pi * 50e6 * time)]
    columns += [np.full_like(time, 1.05), np.full_like(time, 1.8), np.full_like(time, 10e-3)]
    write_real(path, time, columns)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def test_cm_startup_reports_every_node_in_every_window(tmp_path, capsys):
    cm_startup_file(tmp_path / "cm_startup.txt", [1.06, 1.04, 1.05, 1.08])
    load_post().cm_startup(tmp_path)
    values = figures(capsys.readouterr().out)
    assert len(values["cm_error_mv"]) == 16
    assert values["cm_error_mv_node1_first_code0"] == [pytest.approx(10, abs=0.1)]
    assert values["cm_error_mv_midpoint_step"] == [pytest.approx(-10, abs=0.1)]
    assert values["cm_error_mv_output_nominal"] == [pytest.approx(30, abs=0.1)]
    assert values["lpf_power_mw"] == [pytest.approx(18, rel=1e-3)]


def test_cm_startup_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_post().cm_startup(tmp_path)


def test_cm_startup_with_a_short_run_fails(tmp_path):
    time = np.linspace(0, 5e-6, 1001)
    write_real(tmp_path / "cm_startup.txt", time, [np.full_like(time, 1.05)] * 11)
    with pytest.raises(MeasureError):
        load_post().cm_startup(tmp_path)


# cmfb figures

def tian_runs(g, zx, zy):
    # Inverting transconductor g from node y to node x, probe from x to y, as in test_measure.
    runs = []
    for source in ([1, 0, 0], [0, -1, 0]):
        solved = [np.linalg.solve(np.array([[1, -1, 0], [-1 / a, -c, -1], [0, -1 / b, 1]]), np.array(source, dtype=complex))
                  for c, a, b in zip(g, zx, zy)]
        runs.append(np.array(solved))
    return runs


def write_loop(folder, stem, frequency, gm, second_pole):
    omega = 2 * np.pi * frequency
    g = gm / (1 + 1j * frequency / second_pole)
    zx = 1 / (1e-6 + 1j * omega * 10e-12)
    zy = np.full_like(zx, 1e3)
    voltage_run, current_run = tian_runs(g, zx, zy)
    write_complex(folder / f"{stem}_voltage.txt", frequency, [voltage_run[:, 2], voltage_run[:, 0]])
    write_complex(folder / f"{stem}_current.txt", frequency, [current_run[:, 2], current_run[:, 0]])
    return g * zx * zy / (zx + zy)


def test_cmloops_reports_each_loop_in_both_orders(tmp_path, capsys):
    frequency = np.logspace(2, 10, 400)
    expected = {}
    for node, code, pole in (("1", "0", 3e8), ("2", "0", 3e9), ("1", "63", 3e9), ("2", "63", 3e8)):
        loop = write_loop(tmp_path, f"cm_node{node}_code{code}", frequency, 6.3e-3, pole)
        expected[(node, code)] = measure.phase_margin(frequency, loop)[0]
    load_post().cmloops(tmp_path)
    values = figures(capsys.readouterr().out)
    for (node, code), margin in expected.items():
        assert values[f"pm_deg_node{node}_code{code}"] == [pytest.approx(margin, abs=0.01)]
    assert sorted(values["pm_deg"]) == pytest.approx(sorted(expected.values()), abs=0.01)
    # The slower second pole costs phase margin, whichever loop has it.
    assert expected[("1", "0")] < expected[("1", "63")] - 10
    assert expected[("2", "63")] < expected[("2", "0")] - 10


def test_cmloops_with_a_missing_run_fails(tmp_path):
    frequency = np.logspace(2, 10, 400)
    for node, code in (("1", "0"), ("2", "0"), ("1", "63"), ("2", "63")):
        write_loop(tmp_path, f"cm_node{node}_code{code}", frequency, 6.3e-3, 3e9)
    (tmp_path / "cm_node2_code63_current.txt").unlink()
    with pytest.raises(MeasureError):
        load_post().cmloops(tmp_path)


# Comparator offset under a ramp

def comparator_run(path, offset, decides=True):
    """A clocked comparator that decides high from the first edge at which the ramp has passed its offset."""
    time = np.linspace(0, 1.5e-6, 150001)
    clock = np.where(np.mod(time - 5e-9, 10e-9) < 5e-9, 1.8, 0.0) * (time >= 5e-9)
    difference = -15e-3 + 30e-3 * time / 1.5e-6
    edges = 5e-9 + 10e-9 * np.arange(150)
    decided = edges[np.interp(edges, time, difference) > offset]
    high = time >= decided[0] + 0.3e-9 if decides and len(decided) else np.zeros_like(time, dtype=bool)
    decision = np.where(high, 1.8, 0.0)
    write_real(path / "strongarm.txt", time, [decision, clock, 0.55 + difference / 2, 0.55 - difference / 2])


def test_strongarm_offset_is_the_input_at_the_deciding_edge(tmp_path, capsys):
    comparator_run(tmp_path, 2.5e-3)
    load_post().strongarm(tmp_path)
    figure = float(capsys.readouterr().out.split("=")[1])
    # one decision every 10 ns of a 20 mV/us ramp resolves 0.2 mV
    assert figure == pytest.approx(2.5, abs=0.21)


def test_strongarm_without_a_decision_fails(tmp_path):
    comparator_run(tmp_path, 2.5e-3, decides=False)
    with pytest.raises(MeasureError):
        load_post().strongarm(tmp_path)


# Filter offset at its operating point

def offset_point(path, output_cm=1.05):
    sides = [output_cm + 0.001, output_cm - 0.001] + [1.05, 1.05] * 3
    values = [1.05] + sides + [0.78] * 4 + [1.1] * 4
    np.savetxt(path / "offset.txt", np.array([value for value in values for value in (0.0, value)])[None, :])


def test_offset_of_a_held_operating_point(tmp_path, capsys):
    offset_point(tmp_path)
    load_post().offset(tmp_path)
    assert "offset_mv = 2.0000" in capsys.readouterr().out


def test_offset_refuses_the_latched_state(tmp_path):
    offset_point(tmp_path, output_cm=0.3)
    with pytest.raises(MeasureError):
        load_post().offset(tmp_path)
