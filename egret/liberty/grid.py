from typing import NamedTuple

import numpy as np


def geometric(low: float, high: float, count: int) -> np.ndarray:
    if not 0 < low < high:
        raise ValueError(f"geometric axis needs 0 < low < high, got {low} and {high}")
    if count < 2:
        raise ValueError(f"geometric axis needs at least 2 points, got {count}")
    return np.geomspace(low, high, count)


def check_axis(name: str, axis) -> np.ndarray:
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"axis {name} needs at least 2 points, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise ValueError(f"axis {name} is not finite and strictly increasing: {axis}")
    return axis


def bilinear(xs, ys, table, x, y):
    xs = check_axis("x", xs)
    ys = check_axis("y", ys)
    table = np.asarray(table, dtype=float)
    if table.shape != (xs.size, ys.size):
        raise ValueError(f"table shape {table.shape} does not match axes ({xs.size}, {ys.size})")

    x, y = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(y, dtype=float))

    # Points outside the grid use the edge interval, as OpenSTA does, so the
    # fractions below run past 0 or 1 and the result is a linear extrapolation.
    i = np.clip(np.searchsorted(xs, x, side="right") - 1, 0, xs.size - 2)
    j = np.clip(np.searchsorted(ys, y, side="right") - 1, 0, ys.size - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])

    value = ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
             + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])
    return float(value) if value.ndim == 0 else value


def evaluate(func, x, y) -> np.ndarray:
    value = np.asarray(func(x, y), dtype=float)
    if value.shape != x.shape:
        raise ValueError(f"func returned shape {value.shape} for points of shape {x.shape}")
    bad = ~np.isfinite(value)
    if np.any(bad):
        raise ValueError(f"func is not finite at x={x[bad][0]:g}, y={y[bad][0]:g}")
    return value


class Refined(NamedTuple):
    xs: np.ndarray
    ys: np.ndarray
    table: np.ndarray
    worst: float                         # largest miss over tolerance left at a cell centre
    margin: float                        # least relative gap of any decision from its threshold


def gap(first, second) -> float:
    """Relative gap between two non-negative figures, 1 where both are zero."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.size == 0:
        return 1.0
    larger = np.maximum(first, second)
    return float(np.min(np.where(larger > 0, np.abs(first - second) / np.where(larger > 0, larger, 1.0), 1.0)))


def pick(candidates: dict, axis: np.ndarray, max_points: int) -> tuple[np.ndarray, float]:
    """The axis with the worst candidates added while there is room, and the gap at the cut."""
    room = max_points - axis.size
    if room <= 0 or not candidates:
        return axis, 1.0
    worst_first = sorted(candidates, key=lambda point: (-candidates[point], point))
    cut = gap(candidates[worst_first[room - 1]], candidates[worst_first[room]]) if room < len(worst_first) else 1.0
    return np.unique(np.concatenate([axis, worst_first[:room]])), cut


def refine(func, xs, ys, pct: float = 1.0, floor: float = 1e-4, max_points: int = 16):
    if pct < 0 or floor <= 0:
        raise ValueError(f"refine needs pct >= 0 and floor > 0, got {pct} and {floor}")
    xs = check_axis("x", xs)
    ys = check_axis("y", ys)

    def miss_ratio(x, y, interpolated):
        value = evaluate(func, x, y)
        return np.abs(value - interpolated) / np.maximum(pct / 100 * np.abs(value), floor)

    # Every comparison below is a decision on fitted values, so the least gap to its
    # threshold is kept, to be set against how far the fit moves between hosts
    margin = 1.0
    while True:
        grid_x, grid_y = np.meshgrid(xs, ys, indexing="ij")
        table = evaluate(func, grid_x, grid_y)

        # cell centres
        x_low, y_low = np.meshgrid(xs[:-1], ys[:-1], indexing="ij")
        x_mid, y_mid = np.meshgrid((xs[:-1] + xs[1:]) / 2, (ys[:-1] + ys[1:]) / 2, indexing="ij")
        centre = (table[:-1, :-1] + table[1:, :-1] + table[:-1, 1:] + table[1:, 1:]) / 4
        ratio = miss_ratio(x_mid, y_mid, centre)
        worst = float(ratio.max())
        margin = min(margin, gap(ratio, 1.0))
        missed = ratio > 1
        if not missed.any():
            return Refined(xs, ys, table, worst, margin)

        # edge midpoints of the missed cells
        x_edge = miss_ratio(x_mid[missed], y_low[missed], (table[:-1, :-1] + table[1:, :-1])[missed] / 2)
        y_edge = miss_ratio(x_low[missed], y_mid[missed], (table[:-1, :-1] + table[:-1, 1:])[missed] / 2)
        margin = min(margin, gap(x_edge, 1.0), gap(y_edge, 1.0), gap(x_edge, y_edge))

        # The axis with the larger miss always takes a point, the other one
        # only when its own miss is past the tolerance too.
        x_wanted, y_wanted = {}, {}
        for x, y, along_x, along_y, cell in zip(x_mid[missed], y_mid[missed], x_edge, y_edge, ratio[missed]):
            if along_x >= along_y or along_x > 1:
                x_wanted[x] = max(x_wanted.get(x, 0.0), cell)
            if along_y > along_x or along_y > 1:
                y_wanted[y] = max(y_wanted.get(y, 0.0), cell)

        new_xs, x_cut = pick(x_wanted, xs, max_points)
        new_ys, y_cut = pick(y_wanted, ys, max_points)
        margin = min(margin, x_cut, y_cut)
        if new_xs.size == xs.size and new_ys.size == ys.size:
            return Refined(xs, ys, table, worst, margin)
        xs, ys = new_xs, new_ys
