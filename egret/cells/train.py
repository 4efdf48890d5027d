import csv
import hashlib
import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

from egret import bench
from egret.cells.edges import ArcEdge, load_edges
from egret.cells.gate import flow_gate_plan, near_gate
from egret.cells.speeds import load_speeds
from egret.cells.transient import Point, run_points, write_failed, write_measured
from egret.config import Flow
from egret.devices.process import all_points, training_points
from egret.devices.sweep import load_fits
from egret.model import features as feat
from egret.model.gp import pick_greedy, sobol
from egret.model.regress import fit_edge


PICK_FIGURES = ("delay", "transition")


def edges_of(flow: Flow) -> list[ArcEdge]:
    return load_edges(flow.build / "cells" / "arcs.json", flow.build / "extracted", flow.cells)


def process_map(flow: Flow) -> dict:
    return {point.name: point for point in all_points(flow.section("process"))}


def map_unit(unit: np.ndarray, flow: Flow, condition, speeds: dict) -> list[tuple[str, float, float, float]]:
    settings = flow.section("train")
    process = flow.section("process")
    corners = list(process["training_corners"])
    stats = [point.name for point in training_points(process) if not point.is_corner]
    share = float(settings["corner_share"])
    slew_low, slew_high = float(settings["slew_min_tau"]), float(settings["slew_max_tau"])
    load_low, load_high = float(settings["load_min_ff"]) * 1e-15, float(settings["load_max_ff"]) * 1e-15
    mapped = []
    for u_process, u_slew, u_load in unit:
        if u_process < share:
            name = corners[min(int(u_process / share * len(corners)), len(corners) - 1)]
        else:
            name = stats[min(int((u_process - share) / (1 - share) * len(stats)), len(stats) - 1)]
        tau = speeds[(condition.name, name)]
        slew = tau * slew_low * (slew_high / slew_low) ** u_slew
        load = load_low * (load_high / load_low) ** u_load
        mapped.append((name, slew, load, tau))
    return mapped


def sobol_plan(flow: Flow, edges: list[ArcEdge], speeds: dict) -> list[Point]:
    settings = flow.section("train")
    unit = sobol(int(settings["sobol_points"]), 3, int(settings["sobol_seed"]))
    points = []
    for condition in flow.conditions:
        mapped = map_unit(unit, flow, condition, speeds)
        for edge in edges:
            for index, (name, slew, load, tau) in enumerate(mapped):
                points.append(Point(condition.name, condition.vdd, condition.temp, name, edge, slew, load, tau, 0, index))
    return points


def gate_guard(flow: Flow, edges: list[ArcEdge], speeds: dict):
    """Training keeps twice the check's distance from every gate point, so the check never trips by chance."""
    return near_gate(flow_gate_plan(flow, edges, speeds), flow, 2 * float(flow.section("check")["gate_distance"]))


def frame_of(measured) -> pd.DataFrame:
    rows = []
    for item in measured:
        if item.failure:
            continue
        point = item.point
        rows.append({"condition": point.condition, "edge_key": point.edge.key, "process": point.process,
                     "round": point.round, "index": point.index, "slew": point.slew, "load": point.load,
                     "delay": item.delay, "transition": item.transition, "energy": item.energy})
    return pd.DataFrame(rows)


def pick_task(args):
    start = time.process_time()
    rows, fits, edge, condition, settings, pool, count, taken, warm = args
    devices = feat.DeviceTable(fits)

    # Later rounds keep the first round's hyperparameters, because the picks
    # only need the posterior spread and a refit costs most of the budget
    model = fit_edge(rows, devices, edge, condition.name, condition.vdd, settings, figures=PICK_FIGURES,
                     starts=warm, optimize=warm is None)
    X_train = np.vstack([feat.features(devices, condition.name, point, edge, slew, load)
                         for point, slew, load in zip(rows.process, rows.slew, rows["load"])])
    free = [index for index in range(len(pool)) if index not in taken]
    X_pool = np.vstack([feat.features(devices, condition.name, pool[index][0], edge, pool[index][1], pool[index][2])
                        for index in free])
    chosen = pick_greedy([model.models[figure] for figure in PICK_FIGURES], X_train, X_pool, count)
    hyper = {figure: model.models[figure].hyperparameters() for figure in PICK_FIGURES}
    return [free[index] for index in chosen], hyper, time.process_time() - start


def run_training(flow: Flow) -> Path:
    settings = flow.section("train")
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    fits = load_fits(flow.build / "devices" / "ekv.csv")
    edges = edges_of(flow)
    processes = process_map(flow)
    extracted = flow.build / "extracted"
    near = gate_guard(flow, edges, speeds)
    plan = sobol_plan(flow, edges, speeds)
    points = [point for point in plan
              if not near(point.condition, point.process, point.edge.key, point.slew, point.load, point.tau)]
    measured = run_points(flow, points, "train", processes, extracted)
    pools = {condition.name: map_unit(sobol(int(settings["pool_points"]), 3, int(settings["pool_seed"])), flow,
                                      condition, speeds) for condition in flow.conditions}

    # Pool points next to a gate point count as taken, so no pick lands there
    taken = {(condition.name, edge.key): {index for index, (name, slew, load, tau) in enumerate(pools[condition.name])
                                          if near(condition.name, name, edge.key, slew, load, tau)}
             for condition in flow.conditions for edge in edges}
    print(f"train: {len(plan) - len(points)} Sobol points and {sum(map(len, taken.values()))} pool points kept away from gate points")
    warm = {(condition.name, edge.key): None for condition in flow.conditions for edge in edges}
    regression = flow.section("regression")
    for round_ in range(1, int(settings["active_rounds"]) + 1):
        frame = frame_of(measured)
        tasks, owners = [], []
        for condition in flow.conditions:
            for edge in edges:
                rows = frame[(frame.condition == condition.name) & (frame.edge_key == edge.key)]
                key = (condition.name, edge.key)
                tasks.append((rows, fits, edge, condition, regression, pools[condition.name],
                              int(settings["active_per_round"]), taken[key], warm[key]))
                owners.append((condition, edge))
        with ProcessPoolExecutor(max_workers=flow.jobs) as pool:
            picks = list(pool.map(pick_task, tasks))
        bench.record(flow.build, "train", "fit", [(f"r{round_}/{condition.name}/{edge.key}", seconds, False)
                                                  for (condition, edge), (_, _, seconds) in zip(owners, picks)])
        new = []
        for (condition, edge), (chosen, hyper, _) in zip(owners, picks):
            taken[(condition.name, edge.key)].update(chosen)
            if warm[(condition.name, edge.key)] is None:
                warm[(condition.name, edge.key)] = hyper
            for index in chosen:
                name, slew, load, tau = pools[condition.name][index]
                new.append(Point(condition.name, condition.vdd, condition.temp, name, edge, slew, load, tau,
                                 round_, index))
        measured += run_points(flow, new, "train", processes, extracted)
    measured.sort(key=lambda item: item.point.key)
    write_points(flow.build / "cells" / "points.csv", [item.point for item in measured])
    write_measured(flow.build / "cells" / "train.csv", measured)
    write_warm(flow.build / "cells" / "warm.json", warm, flow.build / "cells" / "train.csv")
    failed = write_failed(flow.build / "cells" / "failed.csv", measured, "train")
    print(f"train: {len(measured) - failed} points measured, {failed} failed")
    return flow.build / "cells" / "train.csv"


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def write_warm(path: Path, warm: dict, training: Path) -> None:
    data = {"train_sha256": digest(training), "edges": {condition: {} for condition, _ in warm}}
    for (condition, edge_key), hyper in sorted(warm.items()):
        data["edges"][condition][edge_key] = hyper
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def read_warm(path: Path, condition: str, edge_key: str, training: Path) -> dict:
    """First-round hyperparameters of an arc edge, from the training runs that train.csv holds now."""
    if not path.exists():
        raise FileNotFoundError(f"{path}: missing, run 'make train-runs'")
    try:
        data = json.loads(path.read_text())
        stored, hyper = data["train_sha256"], data["edges"][condition][edge_key]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no hyperparameters for {condition}/{edge_key} ({error})") from None
    if stored != digest(training):
        raise ValueError(f"{path}: written for another {training.name}, run 'make train-runs'")
    return hyper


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
    points = flow_gate_plan(flow, edges, speeds)
    measured = run_points(flow, points, "heldout", process_map(flow), flow.build / "extracted")
    failed = write_failed(flow.build / "cells" / "failed.csv", measured, "heldout")
    write_measured(flow.build / "cells" / "heldout.csv", measured)
    if failed:
        raise RuntimeError(f"{failed} held-out points failed, see {flow.build / 'cells' / 'failed.csv'}")
    return flow.build / "cells" / "heldout.csv"
