import math
import time
from pathlib import Path

import pandas as pd
from matplotlib.figure import Figure

from egret.cells.edges import geometry_name
from egret.model.features import device_table
from egret.paths.report import run_name
from egret.model.sigma import BOOTSTRAP, INTERVAL, WRITTEN_FIGURES, skew_standard_error
from egret.report.check import CheckError

MARKERS = {"training": "o", "heldout": "s"}


def set_rows(flow, sets: list) -> list[str]:
    base = int(flow.section("montecarlo")["seed_base"])
    copies = int(flow.section("montecarlo")["copies"])
    lines = ["| set | role | process | condition | samples | deck seeds | arc edges and points |",
             "| --- | --- | --- | --- | ---: | --- | --- |"]
    for item in sets:
        if item.edges == "all":
            where = f"every arc edge at {', '.join(item.kinds)}"
        elif item.edges == "draw":
            where = f"{item.per_cell} pairs a cell drawn with seed {item.pair_seed}"
        else:
            where = f"the pairs of `{item.edges}`"
        if item.review:
            where += f", and the review pairs of `{item.review}`"
        last = (item.samples - 1) // copies * copies
        seeds = "; ".join(f"{item.seed(base, 0, stream)} to {item.seed(base, last, stream)}"
                          for stream in range(item.draws)) + f" in steps of {copies}"
        count = f"{item.samples} a kind" if item.draws > 1 else f"{item.samples}"
        lines.append(f"| {item.number} | {item.role} | {item.process} | {item.condition.name} | {count} | "
                     f"{seeds} | {where} |")
    return lines


def point_rows(flow) -> list[str]:
    from egret.cells.montecarlo import heldout_kinds, review_kinds, table_points, training_kinds

    roles = {**{kind: "training" for kind in training_kinds(flow)},
             **{kind: "held out" for kind in heldout_kinds(flow)},
             **{kind: "held out, review pairs" for kind in review_kinds(flow)}}
    lines = ["| kind | input slew (tau) | load (fF) | role |", "| --- | ---: | ---: | --- |"]
    for point in table_points(flow).values():
        lines.append(f"| {point.kind} | {point.slew_tau:g} | {point.load_ff:g} | {roles.get(point.kind, 'unused')} |")
    return lines


def written_rows(flow, corners: list[str]) -> list[str]:
    frames = []
    for corner in corners:
        path = flow.build / "lib" / f"sigma_{corner}.csv"
        if not path.exists():
            raise CheckError(f"{path}: missing, run 'make liberty'")
        frames.append(pd.read_csv(path))
    if not frames:
        return ["No library carries LVF."]
    table = pd.concat(frames)
    head = "| arc edge | " + " | ".join(f"{corner} {figure}" for corner in corners for figure in WRITTEN_FIGURES) + " |"
    lines = [head, "| --- |" + " ---: |" * (len(WRITTEN_FIGURES) * len(corners))]
    for key, group in table.groupby("edge_key"):
        cells = []
        for corner in corners:
            for figure in WRITTEN_FIGURES:
                row = group[(group.corner == corner) & (group.figure == figure)].iloc[0]
                cells.append(f"{row.least:.3f} to {row.greatest:.3f}")
        lines.append(f"| {key} | " + " | ".join(cells) + " |")
    return lines


def heldout_rows(errors: pd.DataFrame) -> list[str]:
    lines = ["| corner | arc edge | point | figure | written | measured sigma/mu | Monte Carlo sigma, 95 % interval "
             "(ns) | model sigma (ns) | error | past the interval | bound | mean shift (standard error) | skew of ln "
             "(standard error) |",
             "| --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for row in errors.sort_values(["edge_key", "kind", "figure"]).itertuples(index=False):
        shift_error = 100 * row.measured / math.sqrt(row.samples)
        skew_error = skew_standard_error(int(row.samples))
        lines.append(f"| {row.corner} | {row.edge_key} | {row.kind} | {row.figure} | {'yes' if row.written else 'no'} | "
                     f"{row.measured:.4f} | {row.sigma * 1e9:.4g} ({row.sigma_low * 1e9:.4g} to "
                     f"{row.sigma_high * 1e9:.4g}) | {row.predicted_sigma * 1e9:.4g} | {row.error_pct:+.1f} % | "
                     f"{row.judged_pct:+.1f} % | {row.bound_pct:g} % | "
                     f"{100 * row.mean_shift:+.1f} % ({shift_error:.1f} %) | {row.skew:+.2f} ({skew_error:.2f}) |")
    return lines


def scale_rows(flow) -> list[str]:
    from egret.model.sigma import SigmaModels, at_bound

    models = SigmaModels.load(flow.build / "models" / "sigma.csv")
    held = sorted(key for key, scale in models.scales.items() if at_bound(scale))
    if not held:
        return ["No scale is held at its bound."]
    lines = ["| process | condition | arc edge | figure | part | scale |", "| --- | --- | --- | --- | --- | ---: |"]
    for process, condition, key, figure, part in held:
        lines.append(f"| {process} | {condition} | {key} | {figure} | {part} | "
                     f"{models.scales[(process, condition, key, figure, part)]:.3g} |")
    return lines


def plot(flow, sets_table: pd.DataFrame, errors: pd.DataFrame, edges: dict, target: Path) -> None:
    devices = device_table(flow.build)
    table = sets_table.copy()
    table["ic"] = [devices.get(row.condition, row.process, geometry_name(edges[row.edge_key].on_device)).ic_on
                   for row in table.itertuples(index=False)]
    predicted = {(row.set, row.edge_key, row.kind, row.figure): row.predicted for row in errors.itertuples(index=False)}
    figure = Figure(figsize=(7.5, 3.2))
    axes = figure.subplots(1, 2, sharey=True)
    for axis, name in zip(axes, ("delay", "transition")):
        mine = table[table.figure == name]
        for (role, condition, process), group in mine.groupby(["role", "condition", "process"]):
            axis.scatter(group.ic, group.ratio, s=12, marker=MARKERS[role],
                         label=f"{process} {condition} ({role})")
        held = mine[mine.role == "heldout"]
        axis.scatter(held.ic, [predicted[(row.set, row.edge_key, row.kind, name)] for row in held.itertuples(index=False)],
                     s=28, marker="o", facecolors="none", edgecolors="black", linewidths=0.7,
                     label="sigma model, held-out pairs")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlabel("IC of the device the arc turns on, VGS = VDD")
        axis.set_title("delay" if name == "delay" else "slew")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("sigma/mu, Monte Carlo")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


def write_sigma_report(flow, sets: list, sets_table: pd.DataFrame, errors: pd.DataFrame, edges: list,
                       trained: set) -> Path:
    reports = flow.build / "reports"
    corners = [corner.name for corner in flow.corners if corner.name in trained
               and (flow.build / "lib" / f"egret_sg13g2_{corner.name}.lib").exists()]
    by_key = {edge.key: edge for edge in edges}
    plot(flow, sets_table, errors, by_key, reports / "figures" / "sigma_ic.png")
    copies = int(flow.section("montecarlo")["copies"])
    lines = [
        "# Per-arc sigma, Monte Carlo against the sigma model",
        "",
        f"Generated by `egret check` (profile {flow.profile}) from the run started "
        f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())} on {run_name(flow.root)}. `make samples` copies it "
        "into doc/, so edit the generator, not this file.",
        "",
        f"A Monte Carlo deck holds {copies} copies of the cell, each drawing its own mismatch from the kit's "
        "`mos_{p}_mismatch` section, seeded by `.options seed` with the seed of its first sample plus its cell's index, "
        "and measures every "
        "pair of the cell's arc edges and table points by `alter`. sigma/mu is sqrt(exp(s^2) - 1) with s the spread "
        "of ln(figure). The sigma model gives s at every index point from the spread that the VT0 mismatch of every "
        "stage's on and off network gives through the edge model, the output stage and the internal stages each "
        "with a scale of its own, times a shape along ln(load) that takes the model through every training point. "
        "At a held-out pair the model's sigma, its sigma/mu times the corner's nominal run there, is set against the "
        f"sample standard deviation of the pair's figure and its percentile bootstrap {100 * INTERVAL:g} % interval "
        f"({BOOTSTRAP} resamples). The error judged is the least that the interval allows, and the bound is the "
        "set's. A corner's library carries LVF tables, the delay's sigma at every index point, only when every "
        "held-out delay figure meets the bound. The mean shift is the sample mean over the corner's own nominal run, "
        "less one. The mean shift and skew are measured and not written.",
        "",
        "## Table points",
        "",
        *point_rows(flow),
        "",
        "## Monte Carlo sets",
        "",
        *set_rows(flow, sets),
        "",
        "## Held-out pairs",
        "",
        *heldout_rows(errors),
        "",
        "## Scales held at their bound",
        "",
        "A two-part fit holds a scale at 1/20 or 20 where its part barely moves the spread at the training points.",
        "",
        *scale_rows(flow),
        "",
        "## sigma/mu written per arc edge and corner, least to greatest over the table",
        "",
        *written_rows(flow, corners),
        "",
        "## sigma/mu against the inversion coefficient",
        "",
        "![sigma/mu of delay and slew at every Monte Carlo point against IC](figures/sigma_ic.png)",
        "",
    ]
    target = reports / "sigma.md"
    target.write_text("\n".join(lines))
    return target
