"""post.py calloop: the calibration loop bench's figures from its tables."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
from nowlip.measure import MeasureError  # noqa: E402

GM_OWN = 0.720e-3
GM_MAIN = 0.7233e-3
CHORD = 0.710e-3
CS = 6.91e-12


def write_tables(folder, droop=0.008, swap_sides=False):
    # taps: 50 mV whose every 5 ns charge phase ends 2 * droop above its start
    time = np.arange(0, 81e-9, 10e-12)
    ramp = (time % 5e-9) / 5e-9
    tap = 0.05 * (1 - droop + 2 * droop * ramp)
    np.savetxt(folder / "calloop_taps.txt", np.column_stack([time, 1.05 + tap / 2, time, 1.05 - tap / 2]))
    # two operating points: 50 mV and zero drive, with an offset current that the difference removes
    offset = 2e-6
    for name, drive in (("chord_drive.txt", 0.05), ("chord_zero.txt", 0.0)):
        plus, minus = offset + CHORD * drive / 2, -CHORD * drive / 2
        np.savetxt(folder / name, [[0, plus, 0, minus, 0, 1.05 + drive / 2, 0, 1.05 - drive / 2]])
    # one-point AC: 1 V across the inputs, Cs's current j omega Cs at 1 MHz
    cs_current = 2j * np.pi * 1e6 * CS
    for name, gm in (("gm_own.txt", GM_OWN), ("gm_main.txt", GM_MAIN)):
        values = [gm / 2, -gm / 2, 0.5, -0.5, cs_current]
        if swap_sides:
            values[0], values[1] = values[1], values[0]
        np.savetxt(folder / name, [np.ravel([[1e6, v.real, v.imag] for v in np.asarray(values, dtype=complex)])])


def figures(capsys, folder):
    post.calloop(folder)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_known_answers(tmp_path, capsys):
    write_tables(tmp_path)
    found = figures(capsys, tmp_path)
    target = CS * 100e6 / post.ACCOUNT
    assert found["gm_error_pct"] == pytest.approx(100 * (target - GM_MAIN) / target, abs=1e-3)
    assert found["cs_fclk_ms"] == pytest.approx(1e3 * CS * 100e6, rel=1e-5)
    assert found["chord_pct"] == pytest.approx(100 * (CHORD / GM_OWN - 1), abs=1e-3)
    assert found["half_lsb_pct"] == pytest.approx(100 * (GM_MAIN / GM_OWN - 1), abs=1e-3)
    # 69.4 and 79.4 ns lie 0.88 of the way through their phases, where the taps read 1 + 0.76 droop
    # against a mean of 1 over the six whole phases from 50 to 80 ns
    assert found["tap_droop_pct"] == pytest.approx(100 * 0.76 * 0.008, abs=0.005)


def test_a_larger_droop_reads_larger(tmp_path, capsys):
    write_tables(tmp_path, droop=0.004)
    small = figures(capsys, tmp_path)["tap_droop_pct"]
    write_tables(tmp_path, droop=0.012)
    assert figures(capsys, tmp_path)["tap_droop_pct"] == pytest.approx(3 * small, rel=1e-3)


def test_swapped_sides_keep_the_magnitudes(tmp_path, capsys):
    write_tables(tmp_path)
    straight = figures(capsys, tmp_path)
    write_tables(tmp_path, swap_sides=True)
    assert figures(capsys, tmp_path)["gm_error_pct"] == pytest.approx(straight["gm_error_pct"])


def test_a_cut_short_search_writes_no_tables_and_fails(tmp_path):
    with pytest.raises(MeasureError, match="calloop_taps.txt was not written"):
        post.calloop(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "gm_main.txt").write_text("1e6 nan 0\n")
    with pytest.raises(MeasureError):
        post.calloop(tmp_path)



def test_calamp_swing_is_the_largest_plate_difference_in_the_window(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(post, "loopgain", lambda folder: None)
    time = np.arange(0, 101e-9, 20e-12)
    difference = np.where(time < 20e-9, 0.9, 0.12 * np.sin(2 * np.pi * time / 40e-9))
    np.savetxt(tmp_path / "swing.txt", np.column_stack([time, 1.05 + difference / 2, time, 1.05 - difference / 2]))
    post.calamp(tmp_path)
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(0.12, rel=1e-3)


def test_calamp_swing_of_a_short_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "loopgain", lambda folder: None)
    time = np.arange(0, 60e-9, 20e-12)
    np.savetxt(tmp_path / "swing.txt", np.column_stack([time, time * 0 + 1.1, time, time * 0 + 1.0]))
    with pytest.raises(MeasureError, match="does not cover"):
        post.calamp(tmp_path)
