from pathlib import Path

import numpy as np

from anira.measure import _pair


def lowest_point(x, y):
    """The least y and the x where it falls, on a curve in increasing x."""
    x, y = _pair("x", x, "y", y)
    if np.any(np.diff(x) <= 0):
        raise ValueError("x is not strictly increasing")
    index = int(np.argmin(y))
    return float(y[index]), float(x[index])


def value_at(x, y, where):
    """y at one x inside the curve, interpolated on log x where the axis is logarithmic."""
    x, y = _pair("x", x, "y", y)
    if np.any(np.diff(x) <= 0):
        raise ValueError("x is not strictly increasing")
    if not x[0] <= where <= x[-1]:
        raise ValueError(f"{where:g} is outside the curve, {x[0]:g} to {x[-1]:g}")
    if x[0] > 0:
        return float(np.interp(np.log10(where), np.log10(x), y))
    return float(np.interp(where, x, y))


def span_below(x, y, level):
    """First and last x where y lies below a level, on the grid of the curve."""
    x, y = _pair("x", x, "y", y)
    if np.any(np.diff(x) <= 0):
        raise ValueError("x is not strictly increasing")
    inside = np.flatnonzero(y < level)
    if not inside.size:
        raise ValueError(f"y never falls below {level:g}")
    return float(x[inside[0]]), float(x[inside[-1]])


def read_columns(path, columns):
    """The numeric table that wrdata wrote, with every line carrying the given number of columns."""
    if not Path(path).exists():
        raise ValueError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data
