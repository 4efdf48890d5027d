import numpy as np
import pytest

from egret.liberty.grid import bilinear, gap, geometric, refine

XS = [1.0, 2.0, 4.0]
YS = [10.0, 20.0, 40.0]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 7.0, 5.0],
         [6.0, 9.0, 8.0]]


def bend(position, width=0.02):
    return lambda t: width * np.logaddexp(0.0, (t - position) / width)


# GEOMETRIC AXIS

def test_geometric_axis():
    axis = geometric(1e-15, 1e-13, 5)
    assert axis[0] == pytest.approx(1e-15)
    assert axis[-1] == pytest.approx(1e-13)
    assert np.allclose(axis[1:] / axis[:-1], 10 ** 0.5)


@pytest.mark.parametrize("low, high, count", [(0.0, 1.0, 4), (2.0, 2.0, 4), (3.0, 2.0, 4), (1.0, 2.0, 1)])
def test_geometric_axis_rejects(low, high, count):
    with pytest.raises(ValueError):
        geometric(low, high, count)


# BILINEAR INTERPOLATION

@pytest.mark.parametrize("x, y, expected", [
    (1.5, 15.0, (1 + 3 + 2 + 7) / 4),
    (1.25, 12.5, 0.5625 * 1 + 0.1875 * 3 + 0.1875 * 2 + 0.0625 * 7),
    (3.0, 30.0, (7 + 9 + 5 + 8) / 4),
    (3.5, 25.0, 0.25 * 0.75 * 7 + 0.75 * 0.75 * 9 + 0.25 * 0.25 * 5 + 0.75 * 0.25 * 8),
    (2.0, 20.0, 7.0),
    (4.0, 40.0, 8.0),
])
def test_bilinear_inside(x, y, expected):
    assert bilinear(XS, YS, TABLE, x, y) == pytest.approx(expected)


@pytest.mark.parametrize("x, y, expected", [
    (5.0, 40.0, -0.5 * 5 + 1.5 * 8),
    (0.0, 10.0, 2 * 1 - 1 * 3),
    (0.0, 5.0, 2 * 1.5 * 1 - 1 * 1.5 * 3 + 2 * -0.5 * 2 + -1 * -0.5 * 7),
    (4.0, 50.0, -0.5 * 9 + 1.5 * 8),
])
def test_bilinear_extrapolates_from_edge_interval(x, y, expected):
    assert bilinear(XS, YS, TABLE, x, y) == pytest.approx(expected)


def test_bilinear_arrays_match_scalars():
    x = np.array([1.5, 3.0, 5.0])
    y = np.array([15.0, 30.0, 40.0])
    values = bilinear(XS, YS, TABLE, x, y)
    assert values.shape == (3,)
    assert np.allclose(values, [bilinear(XS, YS, TABLE, a, b) for a, b in zip(x, y)])
    assert isinstance(bilinear(XS, YS, TABLE, 1.5, 15.0), float)


def test_bilinear_rejects_bad_grid():
    with pytest.raises(ValueError, match="shape"):
        bilinear(XS, YS, np.ones((3, 2)), 1.5, 15.0)
    with pytest.raises(ValueError, match="strictly increasing"):
        bilinear([1.0, 2.0, 2.0], YS, TABLE, 1.5, 15.0)


# REFINEMENT

def test_refine_keeps_bilinear_function():
    xs, ys, table, worst, _ = refine(lambda x, y: 2 + 3 * x - y + 0.5 * x * y, [0.0, 1.0, 2.0], [0.0, 1.0, 2.0])
    assert list(xs) == [0.0, 1.0, 2.0]
    assert list(ys) == [0.0, 1.0, 2.0]
    assert worst < 1e-9
    assert table[2, 1] == pytest.approx(2 + 6 - 1 + 1)


def test_refine_adds_points_at_bend_in_x():
    knee = bend(0.37)
    xs, ys, table, worst, _ = refine(lambda x, y: knee(x) + 0.1 * y, np.linspace(0, 1, 3), np.linspace(0, 1, 3))
    assert len(xs) > 3
    assert list(ys) == [0.0, 0.5, 1.0]
    added = sorted(set(xs) - {0.0, 0.5, 1.0})
    assert all(0.2 < x < 0.5 for x in added)
    assert np.all(np.diff(xs) > 0)
    assert worst <= 1
    grid_x, grid_y = np.meshgrid(xs, ys, indexing="ij")
    assert np.allclose(table, knee(grid_x) + 0.1 * grid_y)


def test_refine_adds_points_at_bend_in_y():
    knee = bend(0.62)
    xs, ys, _, worst, _ = refine(lambda x, y: 0.1 * x + knee(y), np.linspace(0, 1, 3), np.linspace(0, 1, 3))
    assert list(xs) == [0.0, 0.5, 1.0]
    assert len(ys) > 3
    assert all(0.5 < y <= 0.75 for y in set(ys) - {0.0, 0.5, 1.0})
    assert worst <= 1


def test_refine_adds_both_axes_when_both_bend():
    knee_x, knee_y = bend(0.37), bend(0.62)
    xs, ys, _, _, _ = refine(lambda x, y: knee_x(x) + knee_y(y), np.linspace(0, 1, 3), np.linspace(0, 1, 3))
    assert len(xs) > 3
    assert len(ys) > 3


def test_refine_stops_at_max_points():
    knee = bend(0.37)
    xs, ys, table, worst, _ = refine(lambda x, y: knee(x) + knee(y), np.linspace(0, 1, 3), np.linspace(0, 1, 3),
                                  pct=1e-6, floor=1e-12, max_points=8)
    assert len(xs) == 8
    assert len(ys) == 8
    assert table.shape == (8, 8)
    assert worst > 1


def test_refine_full_axis_takes_no_point():
    knee = bend(0.37)
    start = np.linspace(0, 1, 4)
    xs, ys, _, worst, _ = refine(lambda x, y: knee(x) + 0.1 * y, start, [0.0, 1.0], max_points=4)
    assert np.array_equal(xs, start)
    assert list(ys) == [0.0, 1.0]
    assert worst > 1


@pytest.mark.parametrize("sharp, soft, expected", [(2.0, 1.0, 0.5), (1.0, 2.0, 2.5)])
def test_refine_spends_last_point_on_worst_cell(sharp, soft, expected):
    def kinks(x, y):
        return sharp * np.abs(x - 0.5) + soft * np.abs(x - 2.5) + y

    xs, *_ = refine(kinks, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0], pct=0.0, floor=0.01, max_points=5)
    assert list(xs) == sorted([0.0, 1.0, 2.0, 3.0, expected])


@pytest.mark.parametrize("floor, points", [(0.25 + 1e-9, 2), (0.25 - 1e-9, 3)])
def test_refine_floor_limit(floor, points):
    xs, *_ = refine(lambda x, y: x ** 2 + y, [0.0, 1.0], [0.0, 1.0], pct=0.0, floor=floor)
    assert len(xs) == points


@pytest.mark.parametrize("pct, points", [(20.001, 2), (19.999, 3)])
def test_refine_pct_limit(pct, points):
    xs, *_ = refine(lambda x, y: 1 + x ** 2 + 0 * y, [0.0, 1.0], [0.0, 1.0], pct=pct, floor=1e-9)
    assert len(xs) == points


def test_refine_rejects_nan():
    def broken(x, y):
        return np.where(x > 0.6, np.nan, x * y)

    with pytest.raises(ValueError, match="not finite"):
        refine(broken, [0.0, 0.5, 1.0], [0.0, 1.0])


def test_refine_rejects_nan_at_midpoint_only():
    def broken(x, y):
        return np.where(np.isclose(x, 0.25), np.nan, x ** 2 + y)

    with pytest.raises(ValueError, match="not finite"):
        refine(broken, [0.0, 0.5, 1.0], [0.0, 1.0])


# DECISION MARGIN

@pytest.mark.parametrize("pct, margin", [(20.001, 0.001 / 20.001), (19.999, 0.001 / 20.0)])
def test_refine_margin_is_the_gap_of_the_closest_ratio(pct, margin):
    # the cell centre misses by 0.25 on a value of 1.25, 20 % of it
    refined = refine(lambda x, y: 1 + x ** 2 + 0 * y, [0.0, 1.0], [0.0, 1.0], pct=pct, floor=1e-9)
    assert refined.margin == pytest.approx(margin, rel=1e-3)


@pytest.mark.parametrize("sharp, soft", [(2.0, 1.9999), (1.9999, 2.0)])
def test_refine_margin_holds_a_close_call_at_the_cut(sharp, soft):
    def kinks(x, y):
        return sharp * np.abs(x - 0.5) + soft * np.abs(x - 2.5) + y

    refined = refine(kinks, [0.0, 1.0, 2.0, 3.0], [0.0, 1.0], pct=0.0, floor=0.01, max_points=5)
    assert refined.margin == pytest.approx(0.0001 / 2.0, rel=1e-6)
    assert refined.margin < gap(1.0, 2.0)


def test_refine_margin_of_a_bilinear_function_is_one():
    assert refine(lambda x, y: 2 + 3 * x - y, [0.0, 1.0], [0.0, 1.0]).margin == pytest.approx(1.0)


def test_gap_in_both_orders():
    assert gap(2.0, 1.0) == gap(1.0, 2.0) == 0.5
    assert gap(0.0, 0.0) == 1.0
    assert gap(np.array([0.5, 0.9]), 1.0) == pytest.approx(0.1)
    assert gap(np.array([]), 1.0) == 1.0
