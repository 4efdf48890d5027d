from pathlib import Path

import numpy as np
import pandas as pd

from egret.cells.gate import GATE_SETS, range_draw, scaled, table_range
from egret.cells.speeds import load_speeds
from egret.cells.train import edges_of, process_map
from egret.cells.transient import Point, run_points, write_measured
from egret.liberty.grid import bilinear
from egret.liberty.read import read_arcs
from egret.model import features as feat
from egret.model.regress import EdgeModel, model_path
from egret.report.check import FIGURE_TABLES, bound_ratios

FIGURES = ("delay", "transition")
SCORE_SET = 3                           # round of a score draw, beside the gate sets


def point_errors(flow, points: pd.DataFrame) -> pd.DataFrame:
    """Error of the global model alone, of the corrected model and of the written table at each measured point."""
    devices = feat.device_table(flow.build)
    check = flow.section("check")
    rows = []
    for corner in flow.corners:
        library = flow.build / "lib" / f"egret_sg13g2_{corner.name}.lib"
        arcs = {(arc.cell, arc.related_pin, arc.when): arc for arc in read_arcs(library)} if library.exists() else {}
        here = points[(points.condition == corner.condition.name) & (points.process == corner.process)]
        for edge in edges_of(flow):
            mine = here[(here.cell == edge.cell) & (here.arc == edge.arc) & (here.edge == edge.edge)]
            if mine.empty:
                raise ValueError(f"{corner.name}/{edge.key}: no measured point")
            model = EdgeModel.load(model_path(flow.build, corner.condition.name, edge.key))
            slew, load = mine.slew.to_numpy(), mine["load"].to_numpy()
            kinds = {"global": model.predict(devices, corner.process, edge, slew, load, FIGURES),
                     "corrected": model.predict(devices, corner.process, edge, slew, load, FIGURES, corner.name)}
            written = arcs.get((edge.cell, edge.pin, edge.when))
            if written is not None:
                kinds["table"] = {figure: bilinear(*written.tables[FIGURE_TABLES[(edge.edge, figure)]], slew, load)
                                  for figure in FIGURES}
            for kind, predicted in kinds.items():
                for figure in FIGURES:
                    measured = mine[figure].to_numpy()
                    if not (np.all(np.isfinite(predicted[figure])) and np.all(np.isfinite(measured))):
                        raise ValueError(f"{corner.name}/{edge.key} {kind} {figure}: a value is not finite")
                    error = np.asarray(predicted[figure]) - measured
                    ratios = bound_ratios(predicted[figure], measured, float(check["unseen_pct"]),
                                          float(check["unseen_ps"]))
                    for index in range(len(mine)):
                        rows.append({"corner": corner.name, "edge_key": edge.key, "kind": kind, "figure": figure,
                                     "gate": int(mine["round"].iloc[index]), "slew_tau": slew[index] / mine.tau.iloc[index],
                                     "load": load[index], "error_pct": 100 * error[index] / abs(measured[index]),
                                     "ratio": ratios[index]})
    return pd.DataFrame(rows)


def corner_summary(errors: pd.DataFrame) -> pd.DataFrame:
    rows = []
    for (corner, kind), group in errors.groupby(["corner", "kind"], sort=False):
        worst_edge = group.groupby("edge_key").ratio.max()
        delay, slew = group[group.figure == "delay"], group[group.figure == "transition"]
        worst = group.loc[group.ratio.idxmax()]
        rows.append({"corner": corner, "kind": kind, "points": len(group) // len(FIGURES),
                     "edges_out": int((worst_edge > 1.0).sum()), "edges": len(worst_edge),
                     "worst_delay_pct": delay.error_pct.abs().max(), "worst_slew_pct": slew.error_pct.abs().max(),
                     "median_pct": group.error_pct.abs().median(),
                     "worst_at": f"{worst.edge_key} {worst.figure} {worst.slew_tau:.2f} tau {1e15 * worst.load:.3g} fF"})
    return pd.DataFrame(rows)


def markdown(summary: pd.DataFrame, title: str) -> str:
    lines = [f"# {title}", "",
             "| corner | model | points | arc edges out | worst delay % | worst slew % | median % | worst at |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in summary.to_dict("records"):
        lines.append(f"| {row['corner']} | {row['kind']} | {row['points']} | {row['edges_out']} of {row['edges']} | "
                     f"{row['worst_delay_pct']:.2f} | {row['worst_slew_pct']:.2f} | {row['median_pct']:.2f} | "
                     f"{row['worst_at']} |")
    return "\n".join(lines) + "\n"


def write_report(flow, points: pd.DataFrame, name: str, title: str) -> Path:
    errors = point_errors(flow, points)
    reports = flow.build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    errors.to_csv(reports / f"{name}.csv", index=False, float_format="%.5g")
    text = markdown(corner_summary(errors), title)
    (reports / f"{name}.md").write_text(text)
    print(text, end="")
    return reports / f"{name}.md"


def run_transfer(flow) -> Path:
    """The gate set judged on the global model alone, the corrected model and the written tables."""
    heldout = flow.build / "cells" / "heldout.csv"
    if not heldout.exists():
        raise FileNotFoundError(f"{heldout}: run 'make heldout-runs' first")
    return write_report(flow, pd.read_csv(heldout), "transfer", "Gate points: " + ", ".join(GATE_SETS))


def score_plan(flow, edges, speeds: dict, seed: int, count: int) -> list[Point]:
    points = []
    for corner_index, corner in enumerate(flow.corners):
        tau = speeds[(corner.condition.name, corner.process)]
        for edge_index, edge in enumerate(edges):
            generator = np.random.default_rng([seed, corner_index, edge_index])
            for index, (slew, load) in enumerate(range_draw(generator, count, table_range(flow, tau))):
                points.append(Point(corner.condition.name, corner.vdd, corner.temp, corner.process, edge, slew,
                                    load, tau, SCORE_SET, index))
    return points


def near_training(flow, distance: float):
    """A test of whether a point lies within distance of a training point of its group, as the gate keeps."""
    training = pd.read_csv(flow.build / "cells" / "train.csv")
    groups = {key: group for key, group in training.groupby(["condition", "process", "cell", "arc", "edge"])}

    def near(point: Point) -> bool:
        group = groups.get((point.condition, point.process, point.edge.cell, point.edge.arc, point.edge.edge))
        if group is None:
            return False
        trained = scaled(group.slew, group["load"], point.tau, flow)
        gap = np.hypot(*(trained - scaled(point.slew, point.load, point.tau, flow)[0]).T)
        return bool(np.min(gap) < distance)

    return near


def run_score(flow, seed: int, count: int) -> Path:
    """A fresh random draw over the table range, judged like the gate set. A score, never a gate."""
    if seed == int(flow.section("heldout")["seed"]):
        raise ValueError(f"seed {seed} is the gate's own")
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    plan = score_plan(flow, edges_of(flow), speeds, seed, count)
    near = near_training(flow, 2 * float(flow.section("check")["gate_distance"]))
    points = [point for point in plan if not near(point)]
    print(f"score: {len(plan) - len(points)} points kept away from training points")
    measured = run_points(flow, points, f"score{seed}", process_map(flow), flow.build / "extracted",
                          timing_only=True)
    failed = [item for item in measured if item.failure]
    if failed:
        raise RuntimeError(f"{len(failed)} score points failed, first {failed[0].deck}: {failed[0].failure}")
    path = flow.build / "cells" / f"score_{seed}.csv"
    write_measured(path, measured)
    return write_report(flow, pd.read_csv(path), f"score_{seed}", f"Fresh random draw, seed {seed}, {count} points")
