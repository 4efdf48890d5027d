from pathlib import Path

import numpy as np
import pandas as pd

from egret.cells.gate import GATE_SETS
from egret.cells.train import edges_of
from egret.model import features as feat
from egret.model.regress import EdgeModel, model_path

FIGURES = ("delay", "transition")


def nearest(model, X: np.ndarray) -> np.ndarray:
    """Distance from each row of X to the closest training point, in the model's unit-scaled features."""
    trained = model.scale(model.X)
    points = model.scale(X)
    return np.sqrt(((points[:, None, :] - trained[None, :, :]) ** 2).sum(axis=2)).min(axis=1)


def explain_point(model: EdgeModel, devices, edge, process: str, slew: float, load: float, measured: dict) -> dict:
    X = feat.features(devices, model.condition, process, edge, slew, load)
    estimates = model.estimates(feat.chain_of(devices, model.condition, process, edge, model.vdd), slew, load)
    row = {}
    for figure in FIGURES:
        gp = model.models[figure]
        mean, std = gp.predict(X, return_std=True)
        truth = feat.to_target(figure, measured[figure], estimates[figure], slew, estimates["energy"],
                               estimates["half"])
        predicted = float(feat.from_target(figure, mean, estimates[figure], slew, estimates["energy"],
                                           estimates["half"])[0])
        row.update({
            f"{figure}_model_pct": 100 * (predicted - measured[figure]) / abs(measured[figure]),
            f"{figure}_estimate_pct": 100 * float(np.exp(-truth) - 1),
            f"{figure}_sigma": float(std[0]),
            f"{figure}_z": float((truth - mean[0]) / std[0]),
            f"{figure}_distance": float(nearest(gp, X)[0]),
        })
    return row


def explain(flow, condition: str) -> Path:
    devices = feat.device_table(flow.build)
    heldout = pd.read_csv(flow.build / "cells" / "heldout.csv")
    edges = {edge.key: edge for edge in edges_of(flow)}
    corners = [corner for corner in flow.corners if corner.condition.name == condition]
    if not corners:
        raise ValueError(f"no corner of profile {flow.profile} at condition {condition}")
    rows = []
    for corner in corners:
        points = heldout[(heldout.condition == condition) & (heldout.process == corner.process)]
        for key, edge in sorted(edges.items()):
            model = EdgeModel.load(model_path(flow.build, condition, key))
            mine = points[(points.cell == edge.cell) & (points.arc == edge.arc) & (points.edge == edge.edge)]
            for point in mine.to_dict("records"):
                row = {"corner": corner.name, "edge": key, "gate": GATE_SETS[int(point["round"])],
                       "index": int(point["index"]), "slew": point["slew"], "load": point["load"],
                       "slew_tau": point["slew"] / point["tau"]}
                row.update(explain_point(model, devices, edge, corner.process, point["slew"], point["load"],
                                         {figure: point[figure] for figure in FIGURES}))
                rows.append(row)
    frame = pd.DataFrame(rows)
    out = flow.build / "reports" / f"cause_{condition}.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    frame.to_csv(out, index=False, float_format="%.4g")
    print(summary(frame))
    return out


def summary(frame: pd.DataFrame) -> str:
    lines = ["corner gate figure points worst_model_pct estimate_pct_there z_there distance_there "
             "median_abs_z median_distance"]
    for (corner, gate), group in frame.groupby(["corner", "gate"], sort=True):
        for figure in FIGURES:
            worst = group.loc[group[f"{figure}_model_pct"].abs().idxmax()]
            lines.append(f"{corner} {gate} {figure} {len(group)} {worst[f'{figure}_model_pct']:+.2f} "
                         f"{worst[f'{figure}_estimate_pct']:+.1f} {worst[f'{figure}_z']:+.2f} "
                         f"{worst[f'{figure}_distance']:.3f} {group[f'{figure}_z'].abs().median():.2f} "
                         f"{group[f'{figure}_distance'].median():.3f}")
    return "\n".join(lines)

