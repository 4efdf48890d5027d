import csv
import itertools
import json
from collections import Counter
from pathlib import Path

import numpy as np
import pandas as pd

from egret.cells.drive import RAMP_DRIVE
from egret.cells.edges import ArcEdge
from egret.cells.gate import GATE_SETS, planned_counts, table_range
from egret.cells.speeds import load_speeds
from egret.cells.train import edges_of, planned_gate, process_map
from egret.config import Flow
from egret.liberty import grid
from egret.liberty.header import read_header
from egret.liberty.static import mean_leakage, run_static, when_of
from egret.liberty.writer import Arc, Cell, Leakage, Pin, Table, write_library
from egret.model import features as feat
from egret.model.regress import EdgeModel, model_path
from egret.model.sigma import (MISMATCH_FILE, WRITTEN_FIGURES, SigmaModels, heldout_errors, model_spreads,
                               pelgrom_coefficients, sigma_corners, sigma_misses, table_coordinate)
from egret.report.check import worst_error

TABLES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
          "energy": ("rise_power", "fall_power")}
FLOORS = {"delay": 1e-13, "transition": 1e-13, "energy": 1e-19}
EXCLUDED_FIELDS = ["corner", "cell", "arc", "edge", "scope", "figure", "worst_pct", "worst_ps", "kind"]


def lef_areas(path: Path) -> dict:
    if not path.exists():
        raise FileNotFoundError(f"{path}: LEF missing")
    areas, macro = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            try:
                areas[macro] = float(words[1]) * float(words[3])
            except (IndexError, ValueError):
                raise ValueError(f"{path}: unreadable SIZE of {macro}: {line.strip()}") from None
    return areas


def axes(flow: Flow, tau: float) -> tuple[np.ndarray, np.ndarray]:
    count = int(flow.section("liberty")["index_points"])
    slew_low, slew_high, load_low, load_high = table_range(flow, tau)
    return grid.geometric(slew_low, slew_high, count), grid.geometric(load_low, load_high, count)


def edge_tables(flow, model: EdgeModel, devices, corner, edge: ArcEdge, tau: float) -> dict:
    settings = flow.section("liberty")
    slews, loads = axes(flow, tau)
    tables = {}
    for figure in feat.FIGURES:
        def func(x, y, figure=figure):
            shape = np.shape(x)
            value = model.predict(devices, corner.process, edge, np.ravel(x), np.ravel(y), figures=(figure,),
                                  corner=corner.name)[figure]
            return np.reshape(value, shape)
        refined = grid.refine(func, slews, loads, pct=float(settings["refine_pct"]), floor=FLOORS[figure],
                              max_points=int(settings["max_index_points"]))
        tables[figure] = Table(list(refined.xs), list(refined.ys), refined.table)
        tables[figure].worst = refined.worst
        tables[figure].margin = refined.margin
    return tables


def greatest_table(states: list[Table]) -> Table:
    """Table on the union of the states' indexes, holding the greatest state at every point.

    Each state is bilinear within every cell of the union grid, so the bilinear
    interpolation of this table lies at or above every state everywhere."""
    xs = np.unique(np.concatenate([np.asarray(table.index_1, dtype=float) for table in states]))
    ys = np.unique(np.concatenate([np.asarray(table.index_2, dtype=float) for table in states]))
    grid_x, grid_y = np.meshgrid(xs, ys, indexing="ij")
    values = np.max([grid.bilinear(table.index_1, table.index_2, table.values, grid_x, grid_y)
                     for table in states], axis=0)
    table = Table(list(xs), list(ys), values)
    table.worst = max(getattr(state, "worst", 0.0) for state in states)
    table.margin = min(getattr(state, "margin", 1.0) for state in states)
    return table


def grid_rows(corner: str, tables: dict) -> list[dict]:
    return [{"corner": corner, "edge": key, "figure": figure, "slews": len(table.index_1),
             "loads": len(table.index_2), "worst_miss_over_tolerance": table.worst,
             "decision_margin": table.margin}
            for key, table_set in sorted(tables.items()) for figure, table in table_set.items()]


def table_error(table: Table, slew, load, measured) -> np.ndarray:
    return grid.bilinear(np.array(table.index_1), np.array(table.index_2), table.values, slew, load) - measured


def judge_arc(flow, corner, edges: list[ArcEdge], tables: dict, heldout: pd.DataFrame, planned: Counter) -> list[dict]:
    check = flow.section("check")
    rows = []
    for edge in edges:
        points = heldout[(heldout.edge_key == edge.key) & (heldout.condition == corner.condition.name)
                         & (heldout.process == corner.process)]
        wanted = planned[(corner.condition.name, corner.process, edge.key)]
        if len(points) != wanted:
            raise ValueError(f"{corner.name}/{edge.key}: {len(points)} gate points, {wanted} planned")
        for (gate, group), figure in itertools.product(points.groupby("round"), ("delay", "transition")):
            measured = group[figure].to_numpy()
            error = table_error(tables[edge.key][figure], group.slew.to_numpy(), group["load"].to_numpy(), measured)
            worst, ratio = worst_error(measured + error, measured, float(check["unseen_pct"]),
                                       float(check["unseen_ps"]))
            rows.append({"corner": corner.name, "cell": edge.cell, "arc": edge.arc, "edge": edge.edge,
                         "edge_key": edge.key, "gate": GATE_SETS[int(gate)], "figure": figure,
                         "slew": float(group.slew.iloc[worst]), "load": float(group["load"].iloc[worst]),
                         "worst_pct": 100 * abs(error[worst]) / abs(measured[worst]),
                         "worst_ps": 1e12 * abs(error[worst]), "ratio": ratio, "passed": ratio <= 1.0})
    return rows


def worst_row(rows: pd.DataFrame) -> pd.Series:
    if rows.empty or rows.ratio.isna().any():
        raise ValueError("no judged figure, or one without a ratio")
    return rows.loc[rows.ratio.idxmax()]


def corner_misses(corner: str, judged: pd.DataFrame, edges: list[ArcEdge], sigma: list[dict] = ()) -> list[dict]:
    """The excluded.csv rows of one corner: a row for each held-out sigma that missed, and when an arc edge
    missed at a gate point, the corner with its worst miss and each arc edge that missed. A sigma miss withholds
    the corner's LVF, not the corner."""
    misses = []
    for edge in edges:
        rows = judged[judged.edge_key == edge.key]
        if rows.empty:
            raise ValueError(f"{corner}/{edge.key}: not judged")
        if rows.passed.all():
            continue
        miss = worst_row(rows)
        misses.append({"corner": corner, "cell": edge.cell, "arc": edge.arc, "edge": edge.edge, "scope": "edge",
                       "figure": f"{miss.edge} {miss.figure} at a {miss.gate} point",
                       "worst_pct": round(float(miss.worst_pct), 2), "worst_ps": round(float(miss.worst_ps), 1),
                       "kind": "", "ratio": float(miss.ratio)})
    sigma = [{key: value for key, value in row.items() if key != "ratio"} for row in sigma]
    if not misses:
        return sigma
    worst = max(misses, key=lambda row: row["ratio"])
    whole = {"corner": corner, "cell": "*", "arc": "*", "edge": "*", "scope": "corner",
             "figure": f"{len(misses)} arc edges missed, worst {worst['cell']} {worst['arc']} {worst['figure']}",
             "worst_pct": worst["worst_pct"], "worst_ps": worst["worst_ps"], "kind": ""}
    return [whole] + [{key: value for key, value in row.items() if key != "ratio"} for row in misses] + sigma


def build_corner(flow: Flow, corner, header: dict, areas: dict, heldout: pd.DataFrame, devices, speeds,
                 arcs_data: dict, planned: Counter) -> tuple[list[dict], list[dict], list[dict], Path | None]:
    tau = speeds[(corner.condition.name, corner.process)]
    edges = edges_of(flow)
    tables = {}
    for edge in edges:
        model = EdgeModel.load(model_path(flow.build, corner.condition.name, edge.key))
        tables[edge.key] = edge_tables(flow, model, devices, corner, edge, tau)
    grids = grid_rows(corner.name, tables)
    judged = judge_arc(flow, corner, edges, tables, heldout, planned)

    # A corner is written whole or not at all, because OpenSTA 3.1 drops every
    # path through a pin without an arc and says nothing.
    excluded = corner_misses(corner.name, pd.DataFrame(judged), edges, heldout_sigma_misses(flow, corner.name))
    if any(row["scope"] != "sigma" for row in excluded):
        return judged, excluded, grids, None

    by_arc: dict[tuple, list[ArcEdge]] = {}
    for edge in edges:
        by_arc.setdefault((edge.cell, edge.arc), []).append(edge)
    sigmas, ratios = sigma_tables(flow, corner, edges, tables, devices, withheld=bool(excluded))
    unconditional = unconditional_tables(edges, tables)
    if ratios:
        sigmas.update(unconditional_tables(edges, sigmas, WRITTEN_FIGURES))
    else:
        sigmas.update({key: {} for key in unconditional})
    tables.update(unconditional)
    grids += grid_rows(corner.name, unconditional)
    sides = {cell: {arc["pin"]: arc["side"] for arc in arcs_data[cell]["arcs"]} for cell in flow.cells}
    drive = devices.drive(corner.condition.name, corner.process)
    statics = run_static(flow, corner, flow.cells, process_map(flow)[corner.process], axes(flow, tau)[0], drive,
                         sides)
    cells = []
    for cell in flow.cells:
        written_arcs = [(arc, members) for (arc_cell, arc), members in sorted(by_arc.items()) if arc_cell == cell]
        cells.append(liberty_cell(cell, arcs_data[cell], written_arcs, tables, sigmas, statics[cell], areas))
    path = flow.build / "lib" / f"egret_sg13g2_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    note = (f"Corner {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C.\n"
            f"Tables from the egret regression of condition {corner.condition.name}, profile {flow.profile}.")
    write_library(path, f"egret_sg13g2_{corner.name}", header, corner.name, corner.vdd, corner.temp,
                  table_range(flow, tau)[1], cells, note, drive if drive.source != RAMP_DRIVE.source else None)
    written = flow.build / "lib" / f"sigma_{corner.name}.csv"
    if ratios:
        pd.DataFrame(ratios).to_csv(written, index=False, float_format="%.6g")
    elif written.exists():
        written.unlink()
    return judged, excluded, grids, path


def heldout_sigma_misses(flow: Flow, corner: str) -> list[dict]:
    from egret.cells.montecarlo import read_sets, table_points

    table = pd.read_csv(flow.build / "models" / "sigma_sets.csv")
    models = SigmaModels.load(flow.build / "models" / "sigma.csv")
    return sigma_misses(corner, heldout_errors(table, models, read_sets(flow)), table_points(flow))


def sigma_tables(flow: Flow, corner, edges: list[ArcEdge], tables: dict, devices,
                 withheld: bool = False) -> tuple[dict, list]:
    """LVF sigma of each arc edge at every index point of its nominal tables, from the sigma model there, or
    none where the corner has no sigma or a held-out sigma missed."""
    from egret.cells.montecarlo import read_sets

    models = SigmaModels.load(flow.build / "models" / "sigma.csv")
    coefficients = pelgrom_coefficients(flow.kit.models / MISMATCH_FILE)
    sigmas, ratios = {}, []
    if withheld or corner.name not in sigma_corners([corner], models, read_sets(flow)):
        return {edge.key: {} for edge in edges}, ratios
    for edge in edges:
        model = EdgeModel.load(model_path(flow.build, corner.condition.name, edge.key))
        sigmas[edge.key] = {}
        for figure in WRITTEN_FIGURES:
            nominal = tables[edge.key][figure]
            slews, loads = np.meshgrid(np.asarray(nominal.index_1, dtype=float),
                                       np.asarray(nominal.index_2, dtype=float), indexing="ij")
            parts = model_spreads(model, devices, coefficients, corner.process, edge, slews, loads,
                                  corner.name)[figure]
            ratio = models.ratio(corner.process, corner.condition.name, edge.key, figure, parts,
                                 table_coordinate(loads))
            sigmas[edge.key][figure] = Table(list(nominal.index_1), list(nominal.index_2),
                                             ratio * np.asarray(nominal.values, dtype=float))
            ratios.append({"corner": corner.name, "edge_key": edge.key, "figure": figure,
                           "least": float(ratio.min()), "greatest": float(ratio.max()),
                           "spread_factor": float(ratio.max() / ratio.min())})
    return sigmas, ratios


def conditional_pins(edges: list[ArcEdge]) -> dict[tuple[str, str], list[ArcEdge]]:
    """Pins with more than one sensitising side state, with the arc edges of all their states."""
    by_pin: dict[tuple[str, str], list[ArcEdge]] = {}
    for edge in edges:
        by_pin.setdefault((edge.cell, edge.pin), []).append(edge)
    return {pin: members for pin, members in by_pin.items() if len({edge.arc for edge in members}) > 1}


def unconditional_key(cell: str, pin: str, edge: str) -> str:
    return f"{cell}/{pin}@*/{edge}"


def unconditional_sense(members: list[ArcEdge]) -> str:
    senses = {edge.sense for edge in members}
    return senses.pop() if len(senses) == 1 else "non_unate"


def unconditional_tables(edges: list[ArcEdge], tables: dict, figures=feat.FIGURES) -> dict:
    """Each unconditional arc's tables, the greatest state at every point. Its sigma is the greatest
    state sigma there, which may belong to another state than the greatest delay."""
    out = {}
    for (cell, pin), members in sorted(conditional_pins(edges).items()):
        for output_edge in ("rise", "fall"):
            states = [tables[edge.key] for edge in members if edge.edge == output_edge]
            out[unconditional_key(cell, pin, output_edge)] = {
                figure: greatest_table([state[figure] for state in states]) for figure in figures}
    return out


LVF_TABLES = {("rise", "delay"): "ocv_sigma_cell_rise", ("rise", "transition"): "ocv_sigma_rise_transition",
              ("fall", "delay"): "ocv_sigma_cell_fall", ("fall", "transition"): "ocv_sigma_fall_transition"}


def lvf(sigma_rise: dict, sigma_fall: dict) -> dict:
    return {LVF_TABLES[(edge, figure)]: sigma[figure] for edge, sigma in (("rise", sigma_rise), ("fall", sigma_fall))
            for figure in WRITTEN_FIGURES if figure in sigma} or None


def liberty_cell(cell: str, info: dict, written_arcs, tables, sigmas, static, areas) -> Cell:
    output = info["outputs"][0]
    arcs = []
    for arc_name, members in written_arcs:
        by_edge = {edge.edge: edge for edge in members}
        first = members[0]
        rise, fall = tables[by_edge["rise"].key], tables[by_edge["fall"].key]
        arcs.append(Arc(related_pin=first.pin, timing_sense=first.sense, when=first.when,
                        cell_rise=rise["delay"], cell_fall=fall["delay"],
                        rise_transition=rise["transition"], fall_transition=fall["transition"],
                        rise_power=rise["energy"], fall_power=fall["energy"],
                        sigma=lvf(sigmas[by_edge["rise"].key], sigmas[by_edge["fall"].key])))

    # No when: OpenSTA takes this arc where no state is known, so it holds the slowest state.
    members = [edge for _, group in written_arcs for edge in group]
    for (_, pin), group in sorted(conditional_pins(members).items()):
        rise, fall = tables[unconditional_key(cell, pin, "rise")], tables[unconditional_key(cell, pin, "fall")]
        arcs.append(Arc(related_pin=pin, timing_sense=unconditional_sense(group), when=None,
                        cell_rise=rise["delay"], cell_fall=fall["delay"],
                        rise_transition=rise["transition"], fall_transition=fall["transition"],
                        rise_power=rise["energy"], fall_power=fall["energy"],
                        sigma=lvf(sigmas[unconditional_key(cell, pin, "rise")],
                                  sigmas[unconditional_key(cell, pin, "fall")])))
    pins = []
    for pin in info["inputs"]:
        rise, fall = static.rise_capacitance[pin], static.fall_capacitance[pin]
        pins.append(Pin(pin, "input", (rise + fall) / 2, rise, fall, None, None, None))
    pins.append(Pin(output, "output", None, None, None, info["function"][output], 300e-15, 1e-15))
    if cell not in areas:
        raise KeyError(f"{cell}: no SIZE in the kit's LEF")
    leakage = [Leakage(when_of(vector), power) for vector, power in static.leakage]
    return Cell(cell, areas[cell], pins, {output: arcs}, leakage, mean_leakage(static.leakage))


def build_liberty(flow: Flow) -> Path:
    header = read_header(flow.kit.shipped_lib(flow.section("liberty")["header_corner"]))
    areas = lef_areas(flow.kit.lef)
    heldout = pd.read_csv(flow.build / "cells" / "heldout.csv")
    heldout["edge_key"] = heldout.cell + "/" + heldout.arc + "/" + heldout.edge
    devices = feat.device_table(flow.build)
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    arcs_data = json.loads((flow.build / "cells" / "arcs.json").read_text())["cells"]
    planned = planned_counts(planned_gate(flow, edges_of(flow), speeds))
    judged, excluded, grids = [], [], []
    lib = flow.build / "lib"
    lib.mkdir(parents=True, exist_ok=True)
    for corner in flow.corners:
        rows, out, sizes, path = build_corner(flow, corner, header, areas, heldout, devices, speeds, arcs_data,
                                              planned)
        stale = lib / f"egret_sg13g2_{corner.name}.lib"
        if path is None and stale.exists():
            stale.unlink()
        judged += rows
        excluded += out
        grids += sizes
        print(f"liberty {corner.name}: {path if path else 'left out, ' + out[0]['figure']}")
    pd.DataFrame(judged).to_csv(lib / "heldout_errors.csv", index=False, float_format="%.4g")
    pd.DataFrame(grids).to_csv(lib / "grids.csv", index=False, float_format="%.4g")
    with (lib / "excluded.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=EXCLUDED_FIELDS)
        writer.writeheader()
        writer.writerows(excluded)
    return lib
