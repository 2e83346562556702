import math

import numpy as np
import pytest

from anira.curves import lowest_point, read_columns, span_below, value_at

FREQUENCY = np.logspace(0, 8, 81)


def test_lowest_point_of_a_notch():
    rejection = 80 - 65 * np.exp(-((np.log10(FREQUENCY) - 5.7) ** 2) / 0.1)
    least, where = lowest_point(FREQUENCY, rejection)
    assert least == pytest.approx(15.0, abs=1e-9)
    assert where == pytest.approx(10 ** 5.7, rel=0.01)


@pytest.mark.parametrize("values, least, where", [([3.0, 5.0, 9.0], 3.0, 1.0), ([9.0, 5.0, 3.0], 3.0, 3.0)])
def test_lowest_point_at_either_end(values, least, where):
    assert lowest_point([1.0, 2.0, 3.0], values) == (least, where)


def test_value_at_interpolates_on_log_frequency():
    assert value_at([1.0, 100.0], [0.0, 40.0], 10.0) == pytest.approx(20.0)


def test_value_at_linear_axis_from_zero():
    assert value_at([0.0, 10.0], [1.0, 3.0], 5.0) == pytest.approx(2.0)


@pytest.mark.parametrize("x, y, message", [
    ([3.0, 2.0, 1.0], [1.0, 2.0, 3.0], "strictly increasing"),
    ([1.0, 2.0], [1.0], "has 2 values but y has 1"),
    ([1.0, 2.0], [1.0, math.nan], "non-finite"),
    (None, [1.0], "missing"),
])
def test_lowest_point_bad_input(x, y, message):
    with pytest.raises(ValueError, match=message):
        lowest_point(x, y)


def test_value_outside_curve_fails():
    with pytest.raises(ValueError, match="outside the curve"):
        value_at([1.0, 100.0], [0.0, 40.0], 1e3)


def test_span_below_a_level():
    x = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert span_below(x, [30.0, 20.0, 10.0, 20.0, 30.0], 25.0) == (2.0, 4.0)
    assert span_below(x, [10.0, 20.0, 30.0, 30.0, 30.0], 25.0) == (1.0, 2.0)


def test_span_never_below_fails():
    with pytest.raises(ValueError, match="never falls below 5"):
        span_below([1.0, 2.0], [10.0, 20.0], 5.0)


# WRDATA TABLES

CASES = __import__("pathlib").Path(__file__).with_name("cases") / "wrdata"


def test_read_columns_of_a_transient():
    data = read_columns(CASES / "four_columns.txt", 4)
    assert data.shape == (3, 4)
    assert data[2, 1] == pytest.approx(0.066) and data[2, 3] == pytest.approx(0.004)


def test_read_columns_wrong_count_fails():
    with pytest.raises(ValueError, match="expected 2 finite columns"):
        read_columns(CASES / "four_columns.txt", 2)


def test_read_columns_garbled_fails():
    with pytest.raises(ValueError, match="unreadable"):
        read_columns(CASES / "garbled.txt", 2)


def test_read_columns_missing_fails():
    with pytest.raises(ValueError, match="was not written"):
        read_columns(CASES / "nokit.txt", 2)
