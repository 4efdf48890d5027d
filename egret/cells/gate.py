import math
from collections import Counter
from pathlib import Path

import numpy as np
import pandas as pd

from egret.cells.edges import ArcEdge
from egret.cells.transient import Point
from egret.corners import read_corners
from egret.model import portable

GATE_SETS = ("random", "range", "review")           # heldout.csv round 0, 1, 2
REVIEW_COLUMNS = ["corner", "cell", "pin", "edge", "figure", "slew_ns", "load_pf"]
MAX_REDRAWS = 100                   # draws past the count a random gate set may take
LINE_MOVES = 50                     # half-reach steps a review point may move each way


class GateError(ValueError):
    pass


def table_range(flow, tau: float) -> tuple[float, float, float, float]:
    settings = flow.section("liberty")
    return (float(settings["slew_min_tau"]) * tau, float(settings["slew_max_tau"]) * tau,
            float(settings["load_min_ff"]) * 1e-15, float(settings["load_max_ff"]) * 1e-15)


def read_review_points(path: Path) -> pd.DataFrame:
    if not path.exists():
        raise GateError(f"{path}: review points missing")
    try:
        frame = pd.read_csv(path, dtype=str, keep_default_na=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise GateError(f"{path}: {error}") from None
    absent = [column for column in REVIEW_COLUMNS if column not in frame.columns]
    if absent:
        raise GateError(f"{path}: no column {', '.join(absent)}")
    if frame.empty:
        raise GateError(f"{path}: no review point")
    if "slew_tau" not in frame.columns:
        frame["slew_tau"] = ""
    for number, row in enumerate(frame.to_dict("records"), 2):
        if row["edge"] not in ("rise", "fall") or row["figure"] not in ("delay", "transition"):
            raise GateError(f"{path}:{number}: edge must be rise or fall and figure delay or transition")
        slews = [column for column in ("slew_ns", "slew_tau") if row[column].strip()]
        if len(slews) != 1:
            raise GateError(f"{path}:{number}: give the slew once, in slew_ns or in slew_tau")
        for column in slews + ["load_pf"]:
            try:
                value = float(row[column])
            except ValueError:
                raise GateError(f"{path}:{number}: {column} '{row[column]}' is not a number") from None
            if not (math.isfinite(value) and value > 0):
                raise GateError(f"{path}:{number}: {column} {value} is not positive")
        if not all(row[column].strip() for column in ("corner", "cell", "pin")):
            raise GateError(f"{path}:{number}: empty corner, cell or pin")
    # a slew in tau lands on the table's edge exactly, where one in ns would turn on the measured tau
    frame["slew"] = [float(value) * 1e-9 if value.strip() else math.nan for value in frame.slew_ns]
    frame["slew_tau"] = [float(value) if value.strip() else math.nan for value in frame.slew_tau]
    frame["load"] = frame.load_pf.astype(float) * 1e-12
    if "line" in frame.columns:
        lines = frame[frame.line.str.strip() != ""]
        for name, points in lines.groupby("line", sort=True):
            if len(points[["corner", "cell", "pin", "edge", "load"]].drop_duplicates()) != 1:
                raise GateError(f"{path}: line '{name}' changes its corner, cell, pin, edge or load")
    return frame


def check_review_names(review: pd.DataFrame, corners: set, cells: set) -> None:
    """A review point names one of the specification's corners and one of the flow's cells."""
    for number, row in zip(review.index, review.to_dict("records")):
        if row["corner"] not in corners:
            raise GateError(f"review point {number + 1}: unknown corner '{row['corner']}'")
        if row["cell"] not in cells:
            raise GateError(f"review point {number + 1}: unknown cell '{row['cell']}'")


def review_edges(review: pd.DataFrame, edges: list[ArcEdge], corners: list) -> list[tuple[int, ArcEdge, dict]]:
    """Every arc edge a review point names, by cell, pin and output edge, at a corner and cell of the profile."""
    names = {corner.name for corner in corners}
    cells = {edge.cell for edge in edges}
    matched = []
    for number, row in zip(review.index, review.to_dict("records")):
        if row["corner"] not in names or row["cell"] not in cells:
            continue
        found = [edge for edge in edges
                 if (edge.cell, edge.pin, edge.edge) == (row["cell"], row["pin"], row["edge"])]
        if not found:
            raise GateError(f"review point {number + 1}: no arc edge {row['cell']} {row['pin']} {row['edge']}")
        matched += [(int(number), edge, row) for edge in found]
    return matched


def range_draw(generator, count: int, limits: tuple[float, float, float, float]) -> list[tuple[float, float]]:
    """count (slew, load) pairs uniform on the log scales of a table range."""
    slew_low, slew_high, load_low, load_high = limits
    return [(slew_low * (slew_high / slew_low) ** u_slew, load_low * (load_high / load_low) ** u_load)
            for u_slew, u_load in generator.random((count, 2))]


def clear_draw(generator, count: int, limits: tuple, near) -> list[tuple[float, float]]:
    """count pairs of the stream that lie clear of the training points, each near one replaced by the next."""
    kept = []
    for _ in range(count + MAX_REDRAWS):
        slew, load = range_draw(generator, 1, limits)[0]
        if not near(slew, load):
            kept.append((slew, load))
        if len(kept) == count:
            return kept
    raise GateError(f"{MAX_REDRAWS} redraws left fewer than {count} random gate points clear of the training points")


def along_line(slew: float, load: float, limits: tuple, near, reach: float) -> float:
    """The slew nearest to the given one on its line of constant load that lies clear of the training points."""
    slew_low, slew_high = limits[:2]
    step = reach / 2 * math.log(slew_high / slew_low)
    candidates = [slew] + [slew * math.exp(sign * count * step) for count in range(1, LINE_MOVES + 1)
                           for sign in (1, -1)]
    for candidate in candidates:
        if slew_low <= candidate <= slew_high and not near(candidate, load):
            return candidate
    raise GateError(f"no slew within {LINE_MOVES} moves of {slew:.4g} s at {load:.4g} F lies clear of the training "
                    f"points")


def gate_plan(flow, edges: list[ArcEdge], speeds: dict, review: pd.DataFrame, trained: list[Point]) -> list[Point]:
    """Gate points of every corner and arc edge, placed after the training points and kept clear of them.

    A random point within twice the check's distance of a training point of its group is replaced by the
    next draw of its own stream, a review point moves along its line of constant load, and a range corner
    cannot move, so one that close stops the plan."""
    settings = flow.section("heldout")
    count = int(settings["points"])
    reach = 2 * float(flow.section("check")["gate_distance"])
    near_training = near_points(trained, flow, reach)
    reviewed = review_edges(review, edges, flow.corners)
    points = []
    for corner_index, corner in enumerate(flow.corners):
        tau = speeds[(corner.condition.name, corner.process)]
        limits = table_range(flow, tau)
        slew_low, slew_high, load_low, load_high = limits

        def point(edge, slew, load, gate, index):
            return Point(corner.condition.name, corner.vdd, corner.temp, corner.process, edge, slew, load, tau,
                         gate, index)

        def near_of(edge):
            return lambda slew, load: near_training(corner.condition.name, corner.process, edge.key, slew, load, tau)

        for edge_index, edge in enumerate(edges):
            near = near_of(edge)
            generator = np.random.default_rng([int(settings["seed"]), corner_index, edge_index])
            for index, (slew, load) in enumerate(clear_draw(generator, count, limits, near)):
                points.append(point(edge, slew, load, 0, index))
            for index, (slew, load) in enumerate([(slew_low, load_low), (slew_low, load_high),
                                                  (slew_high, load_low), (slew_high, load_high)]):
                if near(slew, load):
                    raise GateError(f"{corner.name}/{edge.key}: a training point lies within {reach} of the range "
                                    f"corner ({slew:.4g} s, {load:.4g} F)")
                points.append(point(edge, slew, load, 1, index))
        for number, edge, row in reviewed:
            if row["corner"] != corner.name:
                continue
            given = row["slew"] if math.isfinite(row["slew"]) else row["slew_tau"] * tau
            if not (slew_low <= given <= slew_high and load_low <= row["load"] <= load_high):
                raise GateError(f"review point {number + 1}: {given:.6g} s, {row['load_pf']} pF lies outside "
                                f"the table range of {corner.name}")
            try:
                slew = along_line(given, row["load"], limits, near_of(edge), reach)
            except GateError as error:
                raise GateError(f"review point {number + 1}, {edge.key}: {error}") from None
            points.append(point(edge, slew, row["load"], 2, number))
    return points


def flow_gate_plan(flow, edges: list[ArcEdge], speeds: dict, trained: list[Point]) -> list[Point]:
    """The gate plan of a flow, with review points that name a corner and cell of any profile."""
    review = read_review_points(flow.root / flow.section("heldout")["review_points"])
    profiles = flow.settings["profile"].values()
    corners = {corner.name for profile in profiles for corner in read_corners(flow.root / profile["limits"])}
    check_review_names(review, corners, {cell for profile in profiles for cell in profile["cells"]})
    return gate_plan(flow, edges, speeds, review, trained)


def moves(plan: list[Point], unguarded: list[Point]) -> Counter:
    """Random points replaced and review points moved, against the same plan placed without training points."""
    def random_sets(points):
        groups = {}
        for point in points:
            if point.round == 0:
                groups.setdefault((point.condition, point.process, point.edge.key), set()).add((point.slew, point.load))
        return groups

    free = random_sets(unguarded)
    replaced = sum(len(kept - free.get(key, set())) for key, kept in random_sets(plan).items())
    reviewed = [[point for point in points if point.round == 2] for points in (plan, unguarded)]
    moved = sum(point.slew != other.slew for point, other in zip(*reviewed))
    return Counter(random=replaced, review=moved)


def planned_counts(plan: list[Point]) -> Counter:
    return Counter((point.condition, point.process, point.edge.key) for point in plan)


def scaled(slew, load, tau: float, flow) -> np.ndarray:
    slew_low, slew_high, load_low, load_high = table_range(flow, tau)
    return np.column_stack([portable.log(np.asarray(slew, dtype=float) / slew_low) / math.log(slew_high / slew_low),
                            portable.log(np.asarray(load, dtype=float) / load_low) / math.log(load_high / load_low)])


def near_points(plan: list[Point], flow, distance: float):
    """A test of whether a position lies within distance of a planned point of its group."""
    positions = {}
    for point in plan:
        key = (point.condition, point.process, point.edge.key)
        positions.setdefault(key, []).append(scaled(point.slew, point.load, point.tau, flow)[0])
    positions = {key: np.array(value) for key, value in positions.items()}

    def near(condition: str, process: str, edge_key: str, slew: float, load: float, tau: float) -> bool:
        planned = positions.get((condition, process, edge_key))
        if planned is None:
            return False
        gap = np.hypot(*(planned - scaled(slew, load, tau, flow)[0]).T)
        return bool(np.min(gap) < distance)

    return near


def too_close(gate: pd.DataFrame, training: pd.DataFrame, taus: dict, flow, distance: float) -> pd.DataFrame:
    """Gate points within the scaled distance of a training point of the same condition, process and arc edge."""
    rows = []
    for (condition, process, edge_key), points in gate.groupby(["condition", "process", "edge_key"], sort=True):
        trained = training[(training.condition == condition) & (training.process == process)
                           & (training.edge_key == edge_key)]
        if trained.empty:
            continue                     # a process point that is never trained, sf and fs
        tau = taus[(condition, process)]
        near = scaled(trained.slew, trained["load"], tau, flow)
        for row, position in zip(points.to_dict("records"), scaled(points.slew, points["load"], tau, flow)):
            gap = float(np.min(np.hypot(*(near - position).T)))
            if gap < distance:
                rows.append({"condition": condition, "process": process, "edge_key": edge_key,
                             "gate": GATE_SETS[int(row["round"])], "index": int(row["index"]), "slew": row["slew"],
                             "load": row["load"], "distance": gap})
    return pd.DataFrame(rows, columns=["condition", "process", "edge_key", "gate", "index", "slew", "load",
                                       "distance"])
