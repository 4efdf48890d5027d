import csv
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from egret.cells.edges import ArcEdge
from egret.cells.netlist import read_subckt
from egret.cells.speeds import load_speeds
from egret.cells.train import edges_of
from egret.cells.transient import RETRY_STRETCH, Point, deck_text, judge, read_solver, retry_shift, run_points
from egret.config import ConfigError, Flow
from egret.corners import PROCESSES, Condition
from egret.devices.process import ProcessPoint, corner_point
from egret.spice.run import Run, run_many

SAMPLE_ROUND = 3                         # the round column of a Monte Carlo point
SET_STRIDE = 1000                        # seeds base + 1000 set + sample
SET_COUNT = 50                           # set numbers 0 to 49, so every seed lies below base + 50000
ROLES = ("training", "heldout")
COLUMNS = ["set", "role", "condition", "process", "sample", "seed", "copy", "cell", "arc", "edge", "slew", "load",
           "delay", "transition"]


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class SampleSet:
    number: int
    role: str
    process: str
    condition: Condition
    samples: int
    corner: str | None = None            # held-out sets name the corner they judge
    edges: str = "all"                   # all, or slowest: each cell's slowest arc edge by its nominal delay
    bound_pct: float | None = None

    @property
    def name(self) -> str:
        return f"set{self.number:02d}"

    def seed(self, base: int, sample: int) -> int:
        return base + SET_STRIDE * self.number + sample

    def point(self, base: int, sample: int) -> ProcessPoint:
        return ProcessPoint(f"{self.name}s{sample:03d}", f"mos_{self.process}_mismatch", self.seed(base, sample))


def read_sets(flow: Flow, profile: str | None = None) -> list[SampleSet]:
    profile = profile or flow.profile
    entries = flow.settings["profile"][profile].get("montecarlo")
    if not entries:
        raise ConfigError(f"flow.toml: profile {profile} has no [[profile.{profile}.montecarlo]] set")
    corners = {corner.name: corner for corner in flow.corners} if profile == flow.profile else None
    development = {int(number) for number in flow.section("montecarlo").get("development_sets", [])}
    sets = []
    for entry in entries:
        where = f"flow.toml: profile {profile}, Monte Carlo set {entry.get('set')}"
        try:
            number, role, samples = int(entry["set"]), entry["role"], int(entry["samples"])
            if role not in ROLES:
                raise ConfigError(f"{where}: role '{role}' is neither training nor heldout")
            if role == "training":
                process, condition = entry["process"], Condition(float(entry["vdd"]), float(entry["temp"]))
                corner, edges, bound = None, "all", None
            else:
                corner, edges, bound = entry["corner"], entry.get("edges", "all"), float(entry["bound_pct"])
        except KeyError as error:
            raise ConfigError(f"{where}: no {error}") from None
        if not 0 <= number < SET_COUNT:
            raise ConfigError(f"{where}: set numbers run from 0 to {SET_COUNT - 1}")
        if not 2 <= samples < SET_STRIDE:
            raise ConfigError(f"{where}: {samples} samples, must be 2 to {SET_STRIDE - 1} so that sets never share a seed")
        if role == "heldout":
            if number in development:
                raise ConfigError(f"{where}: its draws were run while the sigma model was chosen, so it is no "
                                  f"held-out set")
            process = corner.split("_")[0]
            if corners is not None:
                if corner not in corners:
                    raise ConfigError(f"{where}: corner {corner} is not in the profile's limits")
                process, condition = corners[corner].process, corners[corner].condition
            else:
                condition = None
            if edges not in ("all", "slowest"):
                raise ConfigError(f"{where}: edges '{edges}' is neither all nor slowest")
        if process not in PROCESSES:
            raise ConfigError(f"{where}: unknown process '{process}'")
        sets.append(SampleSet(number, role, process, condition, samples, corner, edges, bound))
    numbers = [item.number for item in sets]
    if len(set(numbers)) != len(numbers):
        raise ConfigError(f"flow.toml: profile {profile} repeats a Monte Carlo set number: {numbers}")
    return sets


def all_seeds(sets: list[SampleSet], base: int, role: str) -> set[int]:
    return {item.seed(base, sample) for item in sets if item.role == role for sample in range(item.samples)}


def reference_point(flow: Flow, tau: float) -> tuple[float, float]:
    settings = flow.section("montecarlo")
    return float(settings["reference_slew_tau"]) * tau, float(settings["reference_load_ff"]) * 1e-15


def sample_points(flow: Flow, item: SampleSet, edges: list[ArcEdge], speeds: dict) -> tuple[list[Point], dict]:
    base = int(flow.section("montecarlo")["seed_base"])
    if (item.condition.name, item.process) not in speeds:
        raise MonteCarloError(f"Monte Carlo {item.name}: no tau for {item.process} at {item.condition.name}")
    tau = speeds[(item.condition.name, item.process)]
    slew, load = reference_point(flow, tau)
    points, processes = [], {}
    for sample in range(item.samples):
        process = item.point(base, sample)
        processes[process.name] = process
        points += [Point(item.condition.name, item.condition.vdd, item.condition.temp, process.name, edge, slew,
                         load, tau, SAMPLE_ROUND, sample) for edge in edges]
    return points, processes


def slowest_edges(nominal: pd.DataFrame, edges: list[ArcEdge], band_pct: float) -> list[ArcEdge]:
    """Each cell's slowest arc edge by nominal delay, and every other edge within band_pct of it.

    The band keeps the choice from turning on the last digits of two nearly equal delays."""
    delays = {(row["cell"], row["arc"], row["edge"]): row["delay"] for row in nominal.to_dict("records")}
    chosen = []
    for cell in sorted({edge.cell for edge in edges}):
        members = [edge for edge in edges if edge.cell == cell]
        missing = [edge.key for edge in members if (edge.cell, edge.arc, edge.edge) not in delays]
        if missing:
            raise MonteCarloError(f"no nominal delay for {', '.join(missing)}")
        slowest = max(delays[(edge.cell, edge.arc, edge.edge)] for edge in members)
        if not slowest > 0:
            raise MonteCarloError(f"{cell}: slowest nominal delay {slowest} is not positive")
        chosen += [edge for edge in members
                   if delays[(edge.cell, edge.arc, edge.edge)] >= slowest * (1 - band_pct / 100)]
    return chosen


def measured_rows(item: SampleSet, measured, seeds: dict) -> list[dict]:
    failed = [entry for entry in measured if entry.failure]
    if failed:
        first = failed[0]
        raise MonteCarloError(f"Monte Carlo {item.name}: {len(failed)} measurements failed, first "
                              f"{first.point.edge.key} sample {first.point.index}: {first.failure} ({first.deck})")
    return [sample_row(item, entry, entry.point.index, seeds[entry.point.process].seed, 0) for entry in measured]


def sample_row(item: SampleSet, entry, sample: int, seed: int, copy: int) -> dict:
    return {"set": item.number, "role": item.role, "condition": item.condition.name, "process": item.process,
            "sample": sample, "seed": seed, "copy": copy, "cell": entry.point.edge.cell, "arc": entry.point.edge.arc,
            "edge": entry.point.edge.edge, "slew": entry.point.slew, "load": entry.point.load, "delay": entry.delay,
            "transition": entry.transition}


def copy_plan(item: SampleSet, copies: int) -> list[tuple[int, int]]:
    """First sample and count of each deck; a deck is seeded with its first sample's seed."""
    if copies < 1:
        raise MonteCarloError(f"Monte Carlo {item.name}: {copies} copies a deck")
    return [(first, min(copies, item.samples - first)) for first in range(0, item.samples, copies)]


def judge_copies(records: list[dict], points: list[Point], count: int, deck: Path) -> list[tuple[int, object]]:
    """Every copy of every point of a deck, judged on its own completion line."""
    by_copy = {(int(record["point"]), int(record["copy"])): record for record in records if "copy" in record}
    return [(copy, judge(by_copy.get((number, copy)), point, deck))
            for number, point in enumerate(points) for copy in range(count)]


def copy_rows(item: SampleSet, judged: list, first: int, seed: int) -> list[dict]:
    failed = [(copy, entry) for copy, entry in judged if entry.failure]
    if failed:
        copy, entry = failed[0]
        raise MonteCarloError(f"Monte Carlo {item.name}: {len(failed)} measurements failed, first "
                              f"{entry.point.edge.key} sample {first + copy}: {entry.failure} ({entry.deck})")
    return [sample_row(item, entry, first + copy, seed, copy) for copy, entry in judged]


def run_copies(flow: Flow, item: SampleSet, edges: list[ArcEdge], speeds: dict, copies: int) -> list[dict]:
    """Samples of a held-out set as copies of the cell in one deck, which pays one model load for them all.

    Copy c of the deck seeded with sample s's seed is sample s + c. Its draw follows the draws of the copies
    before it in the deck, so only copy 0 repeats the draw of a one-cell deck."""
    base = int(flow.section("montecarlo")["seed_base"])
    settings = flow.section("train")
    steps, retries = int(settings["steps_per_run"]), int(settings["window_retries"])
    solver = read_solver(flow.section("transient"), "copies_settle_guesses")
    extracted = flow.build / "extracted"
    tau = speeds[(item.condition.name, item.process)]
    slew, load = reference_point(flow, tau)
    cells = {}
    for edge in edges:
        cells.setdefault(edge.cell, []).append(edge)
    pending = [(cell, first, count) for cell in sorted(cells) for first, count in copy_plan(item, copies)]
    rows = []
    for attempt in range(retries + 1):
        stretch = RETRY_STRETCH ** attempt
        runs, plans = [], {}
        for cell, first, count in pending:
            process = item.point(base, first)
            points = [Point(item.condition.name, item.condition.vdd, item.condition.temp, process.name, edge, slew,
                            load, tau, SAMPLE_ROUND, first) for edge in cells[cell]]
            subckt = read_subckt(extracted / f"{cell}.spice")
            key = f"{item.condition.name}/{cell}/{item.name}/c{first:03d}" + (f"/retry{attempt}" if attempt else "")
            runs.append(Run(key, deck_text(cell, extracted / f"{cell}.spice", subckt.ports, subckt.inputs,
                                           points[0].edge.output, process, points, round(steps * stretch), stretch,
                                           solver=solver, copies=count, shift=retry_shift(attempt, retries))))
            plans[key] = (cell, first, count, points, process.seed)
        still = []
        for result in run_many(runs, flow.kit, flow.build / "runs" / "montecarlo", flow.jobs):
            cell, first, count, points, seed = plans[result.key]
            judged = judge_copies(result.records, points, count, result.folder / "deck.sp")
            if any(entry.failure for _, entry in judged) and attempt < retries:
                still.append((cell, first, count))
                continue
            rows += copy_rows(item, judged, first, seed)
        pending = still
        if not pending:
            break
    return sorted(rows, key=lambda row: (row["cell"], row["arc"], row["edge"], row["sample"]))


def nominal_rows(flow: Flow, item: SampleSet, edges: list[ArcEdge], speeds: dict) -> list[dict]:
    tau = speeds[(item.condition.name, item.process)]
    slew, load = reference_point(flow, tau)
    process = corner_point(item.process)
    points = [Point(item.condition.name, item.condition.vdd, item.condition.temp, process.name, edge, slew, load,
                    tau, SAMPLE_ROUND, 0) for edge in edges]
    measured = run_points(flow, points, "mc-nominal", {process.name: process}, flow.build / "extracted",
                          timing_only=True)
    failed = [entry for entry in measured if entry.failure]
    if failed:
        raise MonteCarloError(f"nominal reference run at {item.corner}: {failed[0].point.edge.key} "
                              f"{failed[0].failure} ({failed[0].deck})")
    return [{"set": item.number, "condition": item.condition.name, "process": item.process,
             "cell": entry.point.edge.cell, "arc": entry.point.edge.arc, "edge": entry.point.edge.edge,
             "slew": slew, "load": load, "delay": entry.delay, "transition": entry.transition}
            for entry in measured]


def run_montecarlo(flow: Flow) -> Path:
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    edges = edges_of(flow)
    band = float(flow.section("montecarlo")["slowest_band_pct"])
    rows, nominal = [], []
    for item in read_sets(flow):
        chosen = edges
        if item.edges == "slowest":
            reference = nominal_rows(flow, item, edges, speeds)
            nominal += reference
            chosen = slowest_edges(pd.DataFrame(reference), edges, band)
        if item.role == "heldout":
            rows += run_copies(flow, item, chosen, speeds, int(flow.section("montecarlo")["heldout_copies"]))
        else:
            points, processes = sample_points(flow, item, chosen, speeds)
            measured = run_points(flow, points, "montecarlo", processes, flow.build / "extracted", timing_only=True)
            rows += measured_rows(item, measured, processes)
        print(f"montecarlo {item.name} ({item.role}, {item.process} {item.condition.name}): "
              f"{item.samples} samples of {len(chosen)} arc edges")
    out = flow.build / "cells" / "mc.csv"
    write_rows(out, rows, COLUMNS)
    write_rows(flow.build / "cells" / "mc_nominal.csv", nominal,
               ["set", "condition", "process", "cell", "arc", "edge", "slew", "load", "delay", "transition"])
    return out


def write_rows(path: Path, rows: list[dict], columns: list[str]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6e}" if isinstance(value, float) else value)
                             for key, value in row.items()})
