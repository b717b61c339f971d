import numpy as np
import pytest

from nowlip.measure import MeasureError
from nowlip.spicedata import read_ac_point, read_operating_point, read_wrdata


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")
    return path


def test_complex_columns_in_order(tmp_path):
    rows = [[f, 1.0, -0.5, f, 2.0, 0.25] for f in (1e6, 2e6, 3e6)]
    scale, (first, second) = read_wrdata(write(tmp_path / "a.txt", rows), 2, complex_values=True)
    assert np.allclose(scale, [1e6, 2e6, 3e6])
    assert np.allclose(first, 1 - 0.5j)
    assert np.allclose(second, 2 + 0.25j)


def test_real_columns(tmp_path):
    rows = [[t, t * 2, t, -t] for t in (0.0, 1e-9, 2e-9)]
    _, (double, negative) = read_wrdata(write(tmp_path / "b.txt", rows), 2)
    assert np.allclose(double, [0, 2e-9, 4e-9])
    assert np.allclose(negative, [0, -1e-9, -2e-9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", 1)


def test_wrong_width_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "c.txt", [[1, 2, 3], [2, 3, 4]]), 2)


def test_text_in_table_fails(tmp_path):
    path = tmp_path / "d.txt"
    path.write_text("1 2\nabc def\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, 1)


def test_scales_that_disagree_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "e.txt", [[1, 5, 1, 6], [2, 5, 3, 6]]), 2)


def test_operating_point_values_in_order(tmp_path):
    path = write(tmp_path / "op.txt", [[1.8, 1.05, 1.8, 1.062, 1.8, 0.5]])
    assert np.allclose(read_operating_point(path, 3), [1.05, 1.062, 0.5])


def test_operating_point_of_two_rows_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_operating_point(write(tmp_path / "op.txt", [[1, 2], [1, 3]]), 1)


def test_operating_point_with_a_missing_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_operating_point(write(tmp_path / "op.txt", [[1, 2, 1]]), 2)


def test_ac_point_values_in_order(tmp_path):
    path = write(tmp_path / "ac.txt", [[1e6, 2e-4, -1e-5, 1e6, 0.5, 0.25]])
    assert np.allclose(read_ac_point(path, 2), [2e-4 - 1e-5j, 0.5 + 0.25j])


def test_ac_point_of_two_frequencies_fails(tmp_path):
    with pytest.raises(MeasureError, match="not one row"):
        read_ac_point(write(tmp_path / "ac.txt", [[1e6, 1, 0], [2e6, 1, 0]]), 1)


def test_ac_point_read_as_real_fails(tmp_path):
    with pytest.raises(MeasureError, match="not one row of 6"):
        read_ac_point(write(tmp_path / "ac.txt", [[1e6, 1, 1e6, 2]]), 2)
