import fnmatch
import math
import time
from pathlib import Path

import pandas as pd

from egret.paths.design import INPUT_PORT, OUTPUT_PORT, PathError, TimedPath
from egret.liberty.read import read_arcs, read_pin_capacitance
from egret.paths.sta import StaRun
from egret.paths.timing import (INPUT_SLEW_TAU, OUTPUT_LOAD, PATHS, load_cells, load_path, missing_parts, probes_of,
                                run_spice, time_corner)
from egret.report.check import Verdict, read_pending, region, write_verdicts

# Path bound of each class of path. The chains of inv_8 behind unit-drive cells take the wider one, because the
# kit's own libraries miss 10 % on them too (doc/method.md, Timed paths).
INV8_CHAIN = "inv_8 chain"
BOUNDS_PCT = {"": 10.0, INV8_CHAIN: 20.0}
PATH_COLUMNS = ["path", "corner", "launch", "output_edge", "sta_ns", "spice_ns", "error_pct", "path_class",
                "bound_pct", "slowest", "region", "ic"]
STAGE_COLUMNS = ["path", "corner", "launch", "stage", "instance", "cell", "arc", "when", "input_edge", "output_edge",
                 "sta_ns", "spice_ns", "error_pct", "sta_cell_ns", "spice_cell_ns", "cell_error_pct",
                 "sta_slew_ns", "spice_slew_ns", "slew_error_pct", "sta_input_slew_ns", "spice_input_slew_ns",
                 "input_slew_error_pct", "region", "ic"]


def error_pct(estimate: float, measured: float) -> float:
    if not (math.isfinite(estimate) and math.isfinite(measured)) or measured == 0:
        raise PathError(f"error of {estimate} against {measured}")
    return 100.0 * (estimate - measured) / abs(measured)


def pending_match(rows: dict, key: str) -> str | None:
    """Reason of the pending row that covers key, exactly or by a pattern."""
    if key in rows:
        return rows[key]
    for pattern, reason in rows.items():
        if "*" in pattern and fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# CLASS OF A PATH

def path_class(path: TimedPath) -> str:
    """INV8_CHAIN where the stages alternate an sg13g2_inv_8 and a cell of drive 1, at least two of each, and ''
    for every other path."""
    cells = [stage.cell for stage in path.stages]
    for inverters, others in ((cells[0::2], cells[1::2]), (cells[1::2], cells[0::2])):
        if (len(inverters) >= 2 and len(others) >= 2 and all(cell == "sg13g2_inv_8" for cell in inverters)
                and all(cell.endswith("_1") for cell in others)):
            return INV8_CHAIN
    return ""


# COMPARISON

def compare(path: TimedPath, corner: str, sta: StaRun, records: dict, regions: dict) -> tuple[list, list]:
    """Path and stage rows of both launches; regions maps (cell, arc, output edge) to (region, ic)."""
    probes = probes_of(path)
    index = {probe.pin: number for number, probe in enumerate(probes)}
    kind = path_class(path)
    path_rows, stage_rows = [], []
    for launch in ("rise", "fall"):
        record = records[launch]

        def spice_time(pin: str) -> float:
            return record[f"t{index[pin]}"]

        def spice_slew(pin: str) -> float:
            return abs(record[f"b{index[pin]}"] - record[f"a{index[pin]}"])

        start = spice_time(INPUT_PORT)
        previous = INPUT_PORT
        rows = []
        for number, stage in enumerate(path.stages, 1):
            pin_in, pin_out = f"{stage.instance}/{stage.pin}", f"{stage.instance}/{stage.output}"
            edge_in, edge_out = probes[index[pin_in]].edges[launch], probes[index[pin_out]].edges[launch]
            sta_in, sta_out = sta.pin(launch, pin_in), sta.pin(launch, pin_out)
            sta_in_slew, spice_in_slew = sta_in.slew(edge_in), spice_slew(pin_in) * 1e9
            sta_previous = 0.0 if previous == INPUT_PORT else sta.pin(launch, previous).arrival
            sta_stage = sta_out.arrival - sta_previous
            spice_stage = (spice_time(pin_out) - spice_time(previous)) * 1e9
            sta_cell = sta_out.arrival - sta_in.arrival
            spice_cell = (spice_time(pin_out) - spice_time(pin_in)) * 1e9
            sta_slew, spice_slew_ns = sta_out.slew(edge_out), spice_slew(pin_out) * 1e9
            name, ic = regions[(stage.cell, stage.arc, edge_out)]
            rows.append({"path": path.name, "corner": corner, "launch": launch, "stage": number,
                         "instance": stage.instance, "cell": stage.cell, "arc": stage.arc, "when": stage.when or "",
                         "input_edge": edge_in, "output_edge": edge_out, "sta_ns": sta_stage, "spice_ns": spice_stage,
                         "error_pct": error_pct(sta_stage, spice_stage), "sta_cell_ns": sta_cell,
                         "spice_cell_ns": spice_cell, "cell_error_pct": error_pct(sta_cell, spice_cell),
                         "sta_slew_ns": sta_slew, "spice_slew_ns": spice_slew_ns,
                         "slew_error_pct": error_pct(sta_slew, spice_slew_ns), "sta_input_slew_ns": sta_in_slew,
                         "spice_input_slew_ns": spice_in_slew,
                         "input_slew_error_pct": error_pct(sta_in_slew, spice_in_slew), "region": name, "ic": ic})
            previous = pin_out
        sta_path = sta.pin(launch, OUTPUT_PORT).arrival
        spice_path = (spice_time(OUTPUT_PORT) - start) * 1e9
        slowest = max(rows, key=lambda row: row["spice_ns"])
        path_rows.append({"path": path.name, "corner": corner, "launch": launch,
                          "output_edge": probes[-1].edges[launch], "sta_ns": sta_path, "spice_ns": spice_path,
                          "error_pct": error_pct(sta_path, spice_path), "path_class": kind,
                          "bound_pct": BOUNDS_PCT[kind],
                          "slowest": f"{slowest['instance']} {slowest['cell']} {slowest['arc']} "
                                     f"{slowest['output_edge']}",
                          "region": slowest["region"], "ic": slowest["ic"]})
        stage_rows += rows
    return path_rows, stage_rows


def judge_paths(table: pd.DataFrame) -> Verdict:
    """Each launch against the bound of its path's class."""
    if table.empty:
        return Verdict("timed paths", False, ["no path was timed at a written corner"])
    lines, passed = [], True
    for row in table.itertuples(index=False):
        if row.path_class not in BOUNDS_PCT or row.bound_pct != BOUNDS_PCT[row.path_class]:
            raise PathError(f"{row.path} at {row.corner}: bound {row.bound_pct} for class '{row.path_class}'")
        miss = not abs(row.error_pct) <= row.bound_pct
        passed = passed and not miss
        kind = f", {row.path_class}" if row.path_class else ""
        lines.append(f"{'MISS' if miss else 'pass'} {row.path} {row.corner} {row.launch} launch: OpenSTA "
                     f"{row.sta_ns:.6g} ns, ngspice {row.spice_ns:.6g} ns, {row.error_pct:+.2f} % "
                     f"(bound {row.bound_pct:g} %{kind})")
    return Verdict("timed paths", passed, lines)


# OUTPUT SLEW UNDER CASE ANALYSIS

COST_COLUMNS = ["path", "corner", "launch", "instance", "cell", "arc", "output_edge", "sta_slew_ns",
                "greatest_slew_ns", "active_slew_ns", "spice_slew_ns", "next", "next_cell_error_pct", "cost_ns",
                "cost_pct"]


def arcs_between(arcs, cell: str, output: str, pin: str) -> list:
    found = [arc for arc in arcs if arc.cell == cell and arc.pin == output and arc.related_pin == pin]
    if not found:
        raise PathError(f"no arc {cell} {pin} to {output}")
    return found


def table_of(arcs, cell: str, output: str, pin: str, when: str | None, kind: str):
    found = [arc for arc in arcs_between(arcs, cell, output, pin) if arc.when == when]
    if len(found) != 1:
        raise PathError(f"{len(found)} arcs {cell} {pin} to {output} when {when}")
    return found[0].tables[kind]


def net_load(net, path: TimedPath, caps: dict, edge: str) -> float:
    """Total capacitance on a net: wire, sink pins and the port load, F."""
    load = net.total_ff * 1e-15
    for sink in net.sinks:
        if ":" in sink:
            instance, pin = sink.split(":")
            load += caps[(path.design.instance(instance).cell, pin)][edge]
        else:
            load += OUTPUT_LOAD
    return load


def slew_costs(path: TimedPath, corner: str, sta: StaRun, stage_rows: list, arcs: list, caps: dict,
               nets: list) -> list:
    """Each stage's output slew as the greatest of all arcs into the pin against the active arc's, and what the
    difference costs the next stage's delay.

    The arcs from the held side inputs are taken at zero input slew, as OpenSTA has them. Both slews and the
    next stage's delays are looked up in our own tables at the net's total capacitance, which stands in for
    OpenSTA's effective capacitance, so that its bias cancels in the difference."""
    from egret.liberty.grid import bilinear

    by_net = {net.name: net for net in nets}
    rows = []
    for launch in ("rise", "fall"):
        measured = [row for row in stage_rows if row["launch"] == launch]
        for number, stage in enumerate(path.stages):
            here = measured[number]
            edge_in, edge_out = here["input_edge"], here["output_edge"]
            slew_in = sta.pin(launch, f"{stage.instance}/{stage.pin}").slew(edge_in) * 1e-9
            load = net_load(by_net[stage.output_net], path, caps, edge_out)
            kind = f"{edge_out}_transition"
            active = bilinear(*table_of(arcs, stage.cell, stage.output, stage.pin, stage.when, kind), slew_in, load)
            candidates = [bilinear(*arc.tables[kind], slew_in, load)
                          for arc in arcs_between(arcs, stage.cell, stage.output, stage.pin)]
            candidates += [bilinear(*arc.tables[kind], 0.0, load) for side, _ in stage.side
                           for arc in arcs_between(arcs, stage.cell, stage.output, side)]
            greatest = max(candidates)
            row = {"path": path.name, "corner": corner, "launch": launch, "instance": stage.instance,
                   "cell": stage.cell, "arc": stage.arc, "output_edge": edge_out,
                   "sta_slew_ns": here["sta_slew_ns"], "greatest_slew_ns": greatest * 1e9,
                   "active_slew_ns": active * 1e9, "spice_slew_ns": here["spice_slew_ns"], "next": "output port",
                   "next_cell_error_pct": math.nan, "cost_ns": math.nan, "cost_pct": math.nan}
            if number + 1 < len(path.stages):
                after, there = path.stages[number + 1], measured[number + 1]
                delay = table_of(arcs, after.cell, after.output, after.pin, after.when,
                                 f"cell_{there['output_edge']}")
                next_load = net_load(by_net[after.output_net], path, caps, there["output_edge"])
                cost = bilinear(*delay, greatest, next_load) - bilinear(*delay, active, next_load)
                row.update({"next": f"{after.instance} {after.cell}",
                            "next_cell_error_pct": there["cell_error_pct"], "cost_ns": cost * 1e9,
                            "cost_pct": 100.0 * cost * 1e9 / there["spice_cell_ns"]})
            rows.append(row)
    return rows


# REGIONS

def stage_regions(flow, paths: list[TimedPath]) -> dict:
    from egret.cells.edges import geometry_name
    from egret.cells.train import edges_of
    from egret.model.features import device_table

    devices = device_table(flow.build)
    edges = {edge.key: edge for edge in edges_of(flow)}
    regions = {}
    for corner in flow.corners:
        found = {}
        for path in paths:
            for stage in path.stages:
                for edge in ("rise", "fall"):
                    key = f"{stage.cell}/{stage.arc}/{edge}"
                    if key not in edges:
                        raise PathError(f"arc edge {key} is not in arcs.json")
                    ic = devices.get(corner.condition.name, corner.process,
                                     geometry_name(edges[key].on_device)).ic_on
                    found[(stage.cell, stage.arc, edge)] = (region(ic), ic)
        regions[corner.name] = found
    return regions


# ALL PATHS, ALL CORNERS

def plan_path(path: TimedPath, arcs: list | None, corner: str, profile: str, config: str,
              pending: dict) -> tuple[list, list]:
    """Parts of the path out at the corner, and what is wrong with the pending list about it.

    A path with a part out is not timed, and both the part and the path must have their rows, the path's
    naming the part. A path with every part written must have no row."""
    row = f"flow:path:{profile}/{path.name}/{corner}"
    reason = pending_match(pending, row)
    missing = missing_parts(path, arcs, corner, profile, config)
    problems = []
    if missing:
        unlisted = [key for key in missing if pending_match(pending, key) is None]
        if unlisted:
            problems.append(f"{path.name} at {corner}: {', '.join(unlisted)} out with no pending row")
        if reason is None:
            problems.append(f"{path.name} at {corner} is not timed and {row} is not in the pending list")
        elif not any(key in reason for key in missing):
            problems.append(f"{row}: its reason names none of {', '.join(missing)}")
    elif reason is not None:
        problems.append(f"{row} is in the pending list, but every part of {path.name} is written at {corner}")
    return missing, problems


def run_paths(flow) -> Path:
    from egret.cells.speeds import load_speeds
    from egret.paths.report import write_report

    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    reports = flow.build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    cells = load_cells(flow)
    paths = [load_path(flow.root, name, cells) for name in PATHS]
    pending = dict(read_pending(flow.root / "signoff" / "pending"))
    config = flow.signoff_config.stem
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    regions = stage_regions(flow, paths)

    problems, listed, timed, libraries = [], [], [], {}
    for corner in flow.corners:
        library = flow.build / "lib" / f"egret_sg13g2_{corner.name}.lib"
        if library.exists():
            libraries[corner.name] = (library, read_arcs(library), read_pin_capacitance(library))
        arcs = libraries[corner.name][1] if corner.name in libraries else None
        slew = INPUT_SLEW_TAU * speeds[(corner.condition.name, corner.process)]
        for path in paths:
            missing, found = plan_path(path, arcs, corner.name, flow.profile, config, pending)
            problems += found
            if missing:
                listed.append((path.name, corner.name, missing))
                continue
            try:
                nets, sta = time_corner(flow, path, cells, corner, libraries[corner.name][0], slew)
            except PathError as error:
                problems.append(f"{path.name} at {corner.name}: {error}")
                continue
            timed.append((path, nets, corner, slew, sta))

    records = run_spice(flow, timed, cells) if timed else {}
    path_rows, stage_rows, cost_rows = [], [], []
    for path, nets, corner, slew, sta in timed:
        first, second = compare(path, corner.name, sta, records[(path.name, corner.name)], regions[corner.name])
        path_rows += first
        stage_rows += second
        _, arcs, caps = libraries[corner.name]
        cost_rows += slew_costs(path, corner.name, sta, second, arcs, caps, nets)
    table = pd.DataFrame(path_rows, columns=PATH_COLUMNS)
    stages = pd.DataFrame(stage_rows, columns=STAGE_COLUMNS)
    costs = pd.DataFrame(cost_rows, columns=COST_COLUMNS)
    table.to_csv(reports / "paths.csv", index=False, float_format="%.6g")
    stages.to_csv(reports / "path_stages.csv", index=False, float_format="%.6g")
    costs.to_csv(reports / "path_slew_costs.csv", index=False, float_format="%.6g")

    lines = problems or [f"{len(listed)} path corners not timed, each with its pending row"] + [
        f"{name} at {corner}: not timed, {', '.join(missing)}" for name, corner, missing in listed]
    verdicts = [judge_paths(table), Verdict("paths listed", not problems, lines)]
    write_report(flow, reports / "paths.md", table, stages, costs, listed, started)

    return write_verdicts(verdicts, reports / "paths.txt", "egret paths")
