import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

from egret import bench
from egret.cells.drive import load_drives
from egret.cells.train import BOX_CORNERS, CORNER_SET, GLOBAL_SET, corner_points, edges_of, staged_cells
from egret.config import Flow
from egret.devices.sweep import load_fits
from egret.model import features as feat
from egret.model.regress import fit_correction, fit_edge, model_path
from egret.model.sigma import build_sigma


def load_training(path: Path) -> pd.DataFrame:
    if not path.exists():
        raise FileNotFoundError(f"{path}: run 'make train-runs' first")
    frame = pd.read_csv(path)
    frame["edge_key"] = frame.cell + "/" + frame.arc + "/" + frame.edge
    return frame.sort_values(["condition", "edge_key", "process", "round", "index"]).reset_index(drop=True)


def training_box(flow: Flow) -> dict:
    settings = flow.section("train")
    return {name: float(settings[name]) for name in ("slew_min_tau", "slew_max_tau", "load_min_ff", "load_max_ff")}


def least_points(flow: Flow, corner, cell: str, staged: set[str]) -> int:
    """Fewest corner runs a correction is fitted on: every box corner and all but most_failed Sobol points."""
    most_failed = int(flow.section("corner_runs")["most_failed"])
    return len(BOX_CORNERS) + corner_points(flow, corner, cell, staged) - most_failed


def corner_runs(rows: pd.DataFrame, corner, edge_key: str, least: int, failed: Path) -> pd.DataFrame:
    """A corner's own runs of one arc edge, which must hold the four box corners and at least least points."""
    mine = rows[(rows["round"] == CORNER_SET) & (rows.process == corner.process)]
    absent = sorted(set(range(len(BOX_CORNERS))) - set(mine["index"]))
    if absent:
        raise ValueError(f"train.csv lacks box corner {', '.join(map(str, absent))} of {corner.name}/{edge_key}, "
                         f"see {failed}")
    if len(mine) < least:
        raise ValueError(f"train.csv holds {len(mine)} corner points for {corner.name}/{edge_key}, fewer than "
                         f"{least}, see {failed}")
    return mine


def fit_task(args):
    rows, corners, fits, drives, edge, condition, vdd, settings, box, common, path = args
    start = time.process_time()
    devices = feat.DeviceTable(fits, drives)
    model = fit_edge(rows, devices, edge, condition, vdd, settings)
    for corner, process, corner_rows in corners:
        model.corrections[corner] = fit_correction(model, corner_rows, devices, edge, process, settings, box,
                                                   common=common)
    model.save(path)
    return f"{condition}/{edge.key}", time.process_time() - start


def build_models(flow: Flow, only: str | None = None) -> Path:
    frame = load_training(flow.build / "cells" / "train.csv")
    fits = load_fits(flow.build / "devices" / "ekv.csv")
    drives = load_drives(flow.build / "cells" / "drives.csv")
    settings = flow.section("regression")
    box = training_box(flow)
    common = len(BOX_CORNERS) + int(flow.section("corner_runs")["sobol_points"])
    edges = edges_of(flow)
    staged = staged_cells(edges)
    tasks = []
    for condition in flow.conditions:
        if only is not None and condition.name != only:
            continue
        for edge in edges:
            mine = frame[(frame.condition == condition.name) & (frame.edge_key == edge.key)]
            rows = mine[mine["round"] == GLOBAL_SET]
            if rows.empty:
                raise ValueError(f"train.csv holds no point for {condition.name}/{edge.key}")
            corners = []
            for corner in flow.corners:
                if corner.condition != condition:
                    continue
                least = least_points(flow, corner, edge.cell, staged)
                corner_rows = corner_runs(mine, corner, edge.key, least, flow.build / "cells" / "failed.csv")
                corners.append((corner.name, corner.process, corner_rows))
            tasks.append((rows, corners, fits, drives, edge, condition.name, condition.vdd, settings, box, common,
                          model_path(flow.build, condition.name, edge.key)))
    with ProcessPoolExecutor(max_workers=flow.jobs) as pool:
        written = list(pool.map(fit_task, tasks))
    bench.record(flow.build, "models", "fit", [(key, seconds, False) for key, seconds in written])
    print(f"models: {len(written)} arc edges fitted")
    build_sigma(flow)
    return flow.build / "models"
