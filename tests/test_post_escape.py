"""post.py escape: the common mode of the filter nodes at the end of each forced case."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
from nowlip.measure import MeasureError  # noqa: E402

STOP = post.ESCAPE_CASES[-1][1]


def write_run(folder, code, offsets=None, stop=STOP):
    """Both sides of four nodes with a 50 MHz differential tone; offsets maps (case, node) to a common-mode error."""
    time = np.arange(0, stop + 1e-12, 1e-9)
    tone = 0.05 * np.sin(2 * np.pi * 50e6 * time)
    columns = []
    for node in range(4):
        common = np.full_like(time, 1.05)
        for (case, index), offset in (offsets or {}).items():
            if index == node:
                case_stop = dict(post.ESCAPE_CASES)[case]
                common[(time > case_stop - 0.5e-6) & (time <= case_stop)] += offset
        columns += [time, common + tone, time, common - tone]
    columns += [time, np.full_like(time, 1.05)]
    np.savetxt(folder / f"escape_code{code}.txt", np.column_stack(columns))


def figures(capsys, folder):
    post.escape(folder)
    lines = capsys.readouterr().out.splitlines()
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_held_nodes_read_zero(tmp_path, capsys):
    for code in post.ESCAPE_CODES:
        write_run(tmp_path, code)
    values = figures(capsys, tmp_path)
    assert values["cm_error_mv"] == pytest.approx(0, abs=1e-6)
    assert len(values) == 1 + len(post.ESCAPE_CODES) * len(post.ESCAPE_CASES)


@pytest.mark.parametrize("late", [0, 63])
def test_the_worst_case_of_either_code_is_the_figure(tmp_path, capsys, late):
    early = 63 if late == 0 else 0
    write_run(tmp_path, late, {("all_high", 3): 0.150})
    write_run(tmp_path, early, {("output_low", 1): -0.030})
    values = figures(capsys, tmp_path)
    assert values["cm_error_mv"] == pytest.approx(150, abs=1e-3)
    assert values[f"cm_error_mv_code{late}_all_high"] == pytest.approx(150, abs=1e-3)
    assert values[f"cm_error_mv_code{early}_output_low"] == pytest.approx(30, abs=1e-3)
    assert values[f"cm_error_mv_code{early}_startup"] == pytest.approx(0, abs=1e-6)


def test_a_missing_code_fails(tmp_path):
    write_run(tmp_path, post.ESCAPE_CODES[0])
    with pytest.raises(MeasureError):
        post.escape(tmp_path)


def test_a_run_cut_short_fails(tmp_path):
    for code in post.ESCAPE_CODES:
        write_run(tmp_path, code, stop=STOP - 1e-6)
    with pytest.raises(MeasureError):
        post.escape(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    for code in post.ESCAPE_CODES:
        write_run(tmp_path, code)
    (tmp_path / f"escape_code{post.ESCAPE_CODES[-1]}.txt").write_text("1e-9 1.05 nan\n")
    with pytest.raises(MeasureError):
        post.escape(tmp_path)
