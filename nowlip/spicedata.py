"""Reading the tables that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np

from .measure import MeasureError


def _table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name} is not a table of numbers: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds values that are not finite")
    return path, data


def read_wrdata(path, count, complex_values=False):
    """The scale and count vectors of a wrdata file; complex vectors take three columns each."""
    path, data = _table(path)
    width = count * (3 if complex_values else 2)
    if data.shape[1] != width or data.shape[0] < 2:
        raise MeasureError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not {width} columns")
    step = 3 if complex_values else 2
    scale = data[:, 0]
    for index in range(1, count):
        if not np.allclose(data[:, step * index], scale):
            raise MeasureError(f"{path.name}: vector {index + 1} has another scale")
    if complex_values:
        return scale, [data[:, step * index + 1] + 1j * data[:, step * index + 2] for index in range(count)]
    return scale, [data[:, step * index + 1] for index in range(count)]


def read_operating_point(path, count):
    """The count values of a wrdata file written after an op, which holds one row of scale and value pairs."""
    path, data = _table(path)
    if data.shape != (1, 2 * count):
        raise MeasureError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not one row of {2 * count}")
    return data[0, 1::2]


def read_ac_point(path, count):
    """The count complex values of a wrdata file written after an AC run at one frequency: one row of scale, real and imaginary triples."""
    path, data = _table(path)
    if data.shape != (1, 3 * count):
        raise MeasureError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not one row of {3 * count}")
    return data[0, 1::3] + 1j * data[0, 2::3]
