import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pandas as pd

from egret import bench
from egret.cells.train import edges_of
from egret.config import Flow
from egret.devices.sweep import load_fits
from egret.model import features as feat
from egret.model.regress import fit_edge, model_path


def load_training(path: Path) -> pd.DataFrame:
    if not path.exists():
        raise FileNotFoundError(f"{path}: run 'make train-runs' first")
    frame = pd.read_csv(path)
    frame["edge_key"] = frame.cell + "/" + frame.arc + "/" + frame.edge
    return frame.sort_values(["condition", "edge_key", "process", "round", "index"]).reset_index(drop=True)


def fit_task(args):
    rows, fits, edge, condition, vdd, settings, path = args
    start = time.process_time()
    model = fit_edge(rows, feat.DeviceTable(fits), edge, condition, vdd, settings)
    model.save(path)
    return f"{condition}/{edge.key}", time.process_time() - start


def build_models(flow: Flow, only: str | None = None) -> Path:
    frame = load_training(flow.build / "cells" / "train.csv")
    fits = load_fits(flow.build / "devices" / "ekv.csv")
    settings = flow.section("regression")
    tasks = []
    for condition in flow.conditions:
        if only is not None and condition.name != only:
            continue
        for edge in edges_of(flow):
            rows = frame[(frame.condition == condition.name) & (frame.edge_key == edge.key)]
            if rows.empty:
                raise ValueError(f"train.csv holds no point for {condition.name}/{edge.key}")
            tasks.append((rows, fits, edge, condition.name, condition.vdd, settings,
                          model_path(flow.build, condition.name, edge.key)))
    with ProcessPoolExecutor(max_workers=flow.jobs) as pool:
        written = list(pool.map(fit_task, tasks))
    bench.record(flow.build, "models", "fit", [(key, seconds, False) for key, seconds in written])
    print(f"models: {len(written)} arc edges fitted")
    return flow.build / "models"
