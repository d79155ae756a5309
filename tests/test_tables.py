"""Lookup tables and bilinear interpolation"""

import math

import pytest

from lagwear.tables import Table

SLEWS = (0.1, 0.4, 1.5)
LOADS = (0.002, 0.01, 0.05)


def surface(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + x * x


# Grid values by row
#   x = 0.1: 1.217, 1.245, 1.385
#   x = 0.4: 1.970, 2.010, 2.210
#   x = 1.5: 6.271, 6.355, 6.775
TABLE = Table(SLEWS, LOADS, tuple(tuple(surface(x, y) for y in LOADS) for x in SLEWS))


def test_corners_all_differ():
    values = [value for row in TABLE.values for value in row]
    assert len(set(values)) == 9
    assert TABLE.values[1] == pytest.approx((1.97, 2.01, 2.21))


def test_exact_on_grid_points():
    for x in SLEWS:
        for y in LOADS:
            assert TABLE.at(x, y) == pytest.approx(surface(x, y), rel=1e-12)


# Each expected value interpolates along the load first, then along the slew.
@pytest.mark.parametrize("x, y, expected", [
    # First interval of both axes, u = 1/3, v = 1/4:
    # 1.217 + 0.25 * 0.028 = 1.224 and 1.97 + 0.25 * 0.04 = 1.98, then 1.224 + 0.756 / 3
    (0.2, 0.004, 1.476),
    # Last interval of both axes, u = 6/11, v = 1/2:
    # 2.01 + 0.5 * 0.2 = 2.11 and 6.355 + 0.5 * 0.42 = 6.565, then 2.11 + 4.455 * 6 / 11
    (1.0, 0.03, 4.54),
    # Last slew interval and first load interval, u = 8/11, v = 3/4:
    # 1.97 + 0.75 * 0.04 = 2.0 and 6.271 + 0.75 * 0.084 = 6.334, then 2.0 + 4.334 * 8 / 11
    (1.2, 0.008, 5.152),
])
def test_off_grid_in_both_axes(x, y, expected):
    assert TABLE.at(x, y) == pytest.approx(expected, rel=1e-12)
    assert not math.isclose(TABLE.at(x, y), surface(x, y), rel_tol=1e-3)


@pytest.mark.parametrize("x, y, expected", [
    # Beyond both last points, u = 16/11, v = 3/2:
    # 2.01 + 1.5 * 0.2 = 2.31 and 6.355 + 1.5 * 0.42 = 6.985, then 2.31 + 4.675 * 16 / 11
    (2.0, 0.07, 9.11),
    # Beyond the last slew on a grid load: 2.01 + 4.345 * 16 / 11
    (2.0, 0.01, 8.33),
    # Below both first points, u = -1/6, v = -1/8:
    # 1.217 - 0.125 * 0.028 = 1.2135 and 1.97 - 0.125 * 0.04 = 1.965, then 1.2135 - 0.7515 / 6
    (0.05, 0.001, 1.08825),
])
def test_linear_extrapolation(x, y, expected):
    assert TABLE.at(x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index_1, index_2", [
    ((0.1, 0.4, 0.4), LOADS),
    ((0.1, 0.05, 1.5), LOADS),
    (SLEWS, (0.05, 0.01, 0.002)),
])
def test_index_not_increasing_raises(index_1, index_2):
    with pytest.raises(ValueError, match="not increasing"):
        Table(index_1, index_2, TABLE.values)


def test_ragged_row_raises():
    rows = (TABLE.values[0], TABLE.values[1][:2], TABLE.values[2])
    with pytest.raises(ValueError, match="columns"):
        Table(SLEWS, LOADS, rows)


def test_missing_row_raises():
    with pytest.raises(ValueError, match="rows"):
        Table(SLEWS, LOADS, TABLE.values[:2])


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_value_raises(bad):
    rows = (TABLE.values[0], (TABLE.values[1][0], bad, TABLE.values[1][2]), TABLE.values[2])
    with pytest.raises(ValueError, match="table holds"):
        Table(SLEWS, LOADS, rows)


def test_one_point_axis_cannot_interpolate():
    table = Table((0.5,), LOADS, (TABLE.values[0],))
    with pytest.raises(ValueError, match="two points"):
        table.at(0.5, 0.01)
