import csv
from pathlib import Path

import numpy as np

from egret.cells.edges import ArcEdge, load_edges
from egret.cells.gate import flow_gate_plan, moves
from egret.cells.speeds import load_speeds
from egret.cells.transient import Point, run_points, write_failed, write_measured
from egret.config import Flow
from egret.devices.process import all_points, training_points
from egret.model.gp import sobol

GLOBAL_SET, CORNER_SET = 0, 1           # the round column of points.csv and train.csv
BOX_CORNERS = ((0.0, 0.0), (0.0, 1.0), (1.0, 0.0), (1.0, 1.0))


def edges_of(flow: Flow) -> list[ArcEdge]:
    return load_edges(flow.build / "cells" / "arcs.json", flow.build / "extracted", flow.cells)


def process_map(flow: Flow) -> dict:
    return {point.name: point for point in all_points(flow.section("process"))}


def box_point(settings: dict, tau: float, u_slew: float, u_load: float) -> tuple[float, float]:
    """Slew and load of a unit-box point, on the log scales of the training box."""
    slew_low, slew_high = float(settings["slew_min_tau"]), float(settings["slew_max_tau"])
    load_low, load_high = float(settings["load_min_ff"]) * 1e-15, float(settings["load_max_ff"]) * 1e-15
    return tau * slew_low * (slew_high / slew_low) ** u_slew, load_low * (load_high / load_low) ** u_load


def map_unit(unit: np.ndarray, flow: Flow, condition, speeds: dict) -> list[tuple[str, float, float, float]]:
    settings = flow.section("train")
    process = flow.section("process")
    corners = list(process["training_corners"])
    stats = [point.name for point in training_points(process) if not point.is_corner]
    share = float(settings["corner_share"])
    mapped = []
    for u_process, u_slew, u_load in unit:
        if u_process < share:
            name = corners[min(int(u_process / share * len(corners)), len(corners) - 1)]
        else:
            name = stats[min(int((u_process - share) / (1 - share) * len(stats)), len(stats) - 1)]
        tau = speeds[(condition.name, name)]
        mapped.append((name, *box_point(settings, tau, u_slew, u_load), tau))
    return mapped


def sobol_plan(flow: Flow, edges: list[ArcEdge], speeds: dict) -> list[Point]:
    settings = flow.section("train")
    unit = sobol(int(settings["sobol_points"]), 3, int(settings["sobol_seed"]))
    points = []
    for condition in flow.conditions:
        mapped = map_unit(unit, flow, condition, speeds)
        for edge in edges:
            for index, (name, slew, load, tau) in enumerate(mapped):
                points.append(Point(condition.name, condition.vdd, condition.temp, name, edge, slew, load, tau,
                                    GLOBAL_SET, index))
    return points


def corner_unit(flow: Flow, count: int) -> np.ndarray:
    """Unit (slew, load) design of a corner: the training box's corners, then count Sobol points."""
    return np.vstack([np.array(BOX_CORNERS), sobol(count, 2, int(flow.section("corner_runs")["sobol_seed"]))])


def staged_cells(edges: list[ArcEdge]) -> set[str]:
    return {edge.cell for edge in edges if edge.inner}


def corner_points(flow: Flow, corner, cell: str, staged: set[str]) -> int:
    """Sobol points of a cell at a corner, more for a cell with an internal stage below the given supply."""
    settings = flow.section("corner_runs")
    if cell in staged and corner.vdd < float(settings["staged_below_vdd"]):
        return int(settings["staged_points"])
    return int(settings["sobol_points"])


def corner_plan(flow: Flow, edges: list[ArcEdge], speeds: dict) -> list[Point]:
    settings = flow.section("train")
    staged = staged_cells(edges)
    points = []
    for corner in flow.corners:
        tau = speeds[(corner.condition.name, corner.process)]
        for edge in edges:
            unit = corner_unit(flow, corner_points(flow, corner, edge.cell, staged))
            for index, (u_slew, u_load) in enumerate(unit):
                slew, load = box_point(settings, tau, u_slew, u_load)
                points.append(Point(corner.condition.name, corner.vdd, corner.temp, corner.process, edge, slew, load,
                                    tau, CORNER_SET, index))
    return points


def training_plan(flow: Flow, edges: list[ArcEdge], speeds: dict) -> list[Point]:
    """Global and corner points, which depend on seeds, counts and tau alone and are placed before the gate."""
    return sobol_plan(flow, edges, speeds) + corner_plan(flow, edges, speeds)


def planned_gate(flow: Flow, edges: list[ArcEdge], speeds: dict) -> list[Point]:
    return flow_gate_plan(flow, edges, speeds, training_plan(flow, edges, speeds))


def run_training(flow: Flow) -> Path:
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    edges = edges_of(flow)
    processes, extracted = process_map(flow), flow.build / "extracted"
    measured = run_points(flow, sobol_plan(flow, edges, speeds), "train", processes, extracted)

    # The points a denser design adds serve the delay and slew corrections alone, so their window ends when
    # the output has settled and keeps no energy, and the energy correction stays on the common design
    corners = corner_plan(flow, edges, speeds)
    common = len(BOX_CORNERS) + int(flow.section("corner_runs")["sobol_points"])
    measured += run_points(flow, [point for point in corners if point.index < common], "corner", processes, extracted)
    measured += run_points(flow, [point for point in corners if point.index >= common], "corner_timing", processes,
                           extracted, timing_only=True)
    measured.sort(key=lambda item: item.point.key)
    write_points(flow.build / "cells" / "points.csv", [item.point for item in measured])
    write_measured(flow.build / "cells" / "train.csv", measured)
    failed = write_failed(flow.build / "cells" / "failed.csv", measured, "train")
    print(f"train: {len(measured) - failed} points measured, {failed} failed")
    return flow.build / "cells" / "train.csv"


def write_points(path: Path, points: list[Point]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["condition", "cell", "arc", "edge", "round", "index", "process", "slew", "load", "tau"])
        for point in points:
            writer.writerow([point.condition, point.edge.cell, point.edge.arc, point.edge.edge, point.round,
                             point.index, point.process, f"{point.slew:.6e}", f"{point.load:.6e}", f"{point.tau:.6e}"])


def run_heldout(flow: Flow) -> Path:
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    edges = edges_of(flow)
    points = planned_gate(flow, edges, speeds)
    moved = moves(points, flow_gate_plan(flow, edges, speeds, []))
    print(f"heldout: {moved['random']} random points redrawn and {moved['review']} review points moved clear of "
          f"training points")
    measured = run_points(flow, points, "heldout", process_map(flow), flow.build / "extracted", timing_only=True)
    failed = write_failed(flow.build / "cells" / "failed.csv", measured, "heldout")
    write_measured(flow.build / "cells" / "heldout.csv", measured)
    if failed:
        raise RuntimeError(f"{failed} held-out points failed, see {flow.build / 'cells' / 'failed.csv'}")
    return flow.build / "cells" / "heldout.csv"
