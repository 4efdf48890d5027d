import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from egret.cells.drive import load_drives
from egret.cells.edges import ArcEdge
from egret.cells.netlist import read_subckt
from egret.cells.speeds import load_speeds
from egret.cells.train import edges_of
from egret.cells.transient import (RETRY_STRETCH, Point, deck_text, driven, judge, read_solver, retry_shift,
                                   run_points)
from egret.config import ConfigError, Flow
from egret.corners import PROCESSES, Condition
from egret.devices.process import ProcessPoint, corner_point
from egret.spice.run import Run, run_many

SAMPLE_ROUND = 3                         # the round column of a Monte Carlo point
SET_STRIDE = 1000                        # seeds base + 1000 set + sample
SET_COUNT = 50                           # set numbers 0 to 49, so every seed lies below base + 50000
ROLES = ("training", "heldout")
COLUMNS = ["set", "role", "condition", "process", "sample", "seed", "copy", "cell", "arc", "edge", "kind", "slew",
           "load", "delay", "transition"]
NOMINAL_COLUMNS = ["set", "condition", "process", "cell", "arc", "edge", "kind", "slew", "load", "delay",
                   "transition"]
PAIR_COLUMNS = ["cell", "arc", "edge", "kind"]


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class TablePoint:
    kind: str
    slew_tau: float
    load_ff: float


@dataclass(frozen=True)
class SampleSet:
    number: int
    role: str
    process: str
    condition: Condition
    samples: int
    corner: str | None = None            # held-out sets name the corner they judge
    edges: str = "all"                   # all, or a CSV of (arc edge, kind of point) pairs
    bound_pct: float | None = None
    kinds: tuple[str, ...] = ()          # kinds of table point every arc edge is sampled at, or the pairs' kinds
    per_cell: int = 0                    # pairs a cell that a drawn held-out set takes
    pair_seed: int = 0                   # seed of that draw, fixed before any sample is run
    review: str = ""                     # CSV of pairs held out besides the draw, each a miss found off the gate

    @property
    def name(self) -> str:
        return f"set{self.number:02d}"

    @property
    def draws(self) -> int:
        """Independent streams of draws: one a kind of point for a training set, one for a held-out set."""
        return len(self.kinds) if self.role == "training" and self.kinds else 1

    def seed(self, base: int, sample: int, stream: int = 0) -> int:
        return base + SET_STRIDE * self.number + stream * (SET_STRIDE // self.draws) + sample

    def point(self, base: int, sample: int, stream: int = 0, offset: int = 0) -> ProcessPoint:
        """Process point of a deck whose first sample is sample, seeded offset further on, so that the decks
        of different cells start from different seeds."""
        return ProcessPoint(f"{self.name}k{stream}s{sample:03d}", f"mos_{self.process}_mismatch",
                            self.seed(base, sample, stream) + offset)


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
                kinds = tuple(entry.get("kinds", training_kinds(flow)))
            else:
                corner, edges, bound = entry["corner"], entry.get("edges", "all"), float(entry["bound_pct"])
                kinds = tuple(entry.get("kinds", heldout_kinds(flow)))
            per_cell, pair_seed = (int(entry["pairs_per_cell"]), int(entry["pair_seed"])) if edges == "draw" else (0, 0)
            review = str(entry.get("review", "")) if role == "heldout" else ""
        except KeyError as error:
            raise ConfigError(f"{where}: no {error}") from None
        except (TypeError, ValueError) as error:
            raise ConfigError(f"{where}: {error}") from None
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
            if edges not in ("all", "draw") and not edges.endswith(".csv"):
                raise ConfigError(f"{where}: edges '{edges}' is neither all, draw nor a CSV of arc edges and points")
            if edges == "draw" and not 1 <= per_cell <= len(kinds):
                raise ConfigError(f"{where}: {per_cell} pairs a cell, must be 1 to the {len(kinds)} kinds")
        if process not in PROCESSES:
            raise ConfigError(f"{where}: unknown process '{process}'")
        streams = len(kinds) if role == "training" else 1
        spread = len(flow.settings["profile"][profile].get("cells", []))
        if (samples + spread - 1) * streams > SET_STRIDE:
            raise ConfigError(f"{where}: {samples} samples and {spread} cell offsets in each of {streams} streams "
                              f"overlap the next set's seeds")
        points = table_points(flow)
        unknown = [kind for kind in kinds if kind not in points]
        if not kinds or unknown:
            raise ConfigError(f"{where}: kinds of point {list(kinds)}, each must be one of {sorted(points)}")
        sets.append(SampleSet(number, role, process, condition, samples, corner, edges, bound, kinds, per_cell,
                              pair_seed, review if role == "heldout" else ""))
    numbers = [item.number for item in sets]
    if len(set(numbers)) != len(numbers):
        raise ConfigError(f"flow.toml: profile {profile} repeats a Monte Carlo set number: {numbers}")
    return sets


def all_seeds(sets: list[SampleSet], base: int, role: str, cells: int = 1) -> set[int]:
    """Every seed a set's decks can start from, the cell offsets of up to cells cells included."""
    return {item.seed(base, sample, stream) for item in sets if item.role == role
            for stream in range(item.draws) for sample in range(item.samples + cells - 1)}


def table_points(flow: Flow) -> dict[str, TablePoint]:
    """Kinds of table point a Monte Carlo set samples, each at its input slew in tau and load in fF."""
    entries = flow.section("montecarlo").get("points")
    if not entries:
        raise ConfigError("flow.toml: [montecarlo] has no points")
    points = {}
    for entry in entries:
        try:
            point = TablePoint(str(entry["kind"]), float(entry["slew_tau"]), float(entry["load_ff"]))
        except (KeyError, TypeError, ValueError):
            raise ConfigError(f"flow.toml: [montecarlo] point {entry!r} needs kind, slew_tau and load_ff") from None
        if not (point.slew_tau > 0 and point.load_ff > 0) or point.kind in points:
            raise ConfigError(f"flow.toml: [montecarlo] point {entry!r} is not positive or repeats its kind")
        points[point.kind] = point
    return points


def training_kinds(flow: Flow) -> list[str]:
    return list(flow.section("montecarlo")["training_kinds"])


def heldout_kinds(flow: Flow) -> list[str]:
    return list(flow.section("montecarlo")["heldout_kinds"])


def review_kinds(flow: Flow) -> list[str]:
    """Kinds of point that only review pairs take, each a miss found off the gate at its own place."""
    kinds = list(flow.section("montecarlo").get("review_kinds", []))
    points = table_points(flow)
    unknown = [kind for kind in kinds if kind not in points]
    if unknown:
        raise ConfigError(f"flow.toml: [montecarlo] review kinds {unknown} are no kinds of point")
    return kinds


def read_pairs(path: Path, edges: list[ArcEdge], kinds: tuple[str, ...]) -> list[tuple[ArcEdge, str]]:
    """The (arc edge, kind of point) pairs of a held-out CSV, each arc edge one of the profile's."""
    if not path.exists():
        raise MonteCarloError(f"{path}: held-out pairs missing")
    frame = pd.read_csv(path, dtype=str)
    if list(frame.columns) != PAIR_COLUMNS or frame.empty:
        raise MonteCarloError(f"{path}: columns {list(frame.columns)}, wanted {PAIR_COLUMNS}")
    by_key = {edge.key: edge for edge in edges}
    pairs = []
    for number, row in enumerate(frame.to_dict("records"), 2):
        key = f"{row['cell']}/{row['arc']}/{row['edge']}"
        if key not in by_key:
            raise MonteCarloError(f"{path}:{number}: {key} is no arc edge of the profile")
        if row["kind"] not in kinds:
            raise MonteCarloError(f"{path}:{number}: kind '{row['kind']}' is not one of {list(kinds)}")
        pairs.append((by_key[key], row["kind"]))
    if len(set(pairs)) != len(pairs):
        raise MonteCarloError(f"{path}: a pair repeats")
    return pairs


def draw_pairs(edges: list[ArcEdge], kinds: tuple[str, ...], per_cell: int, seed: int,
               fastest: str | None = None) -> list[tuple[ArcEdge, str]]:
    """per_cell pairs a cell, the kinds in turn over the cells, each arc edge drawn with the seed among the cell's
    edges of one output edge: a falling output at the fastest kind and a rising one at every other, where a
    rising slew at sf follows its input."""
    generator = np.random.default_rng(seed)
    pairs = []
    for number, cell in enumerate(sorted({edge.cell for edge in edges})):
        for place in range(per_cell):
            kind = kinds[(per_cell * number + place) % len(kinds)]
            wanted = "fall" if kind == fastest else "rise"
            members = sorted((edge for edge in edges if edge.cell == cell and edge.edge == wanted),
                             key=lambda edge: edge.key)
            if not members:
                raise MonteCarloError(f"{cell} has no arc edge with a {wanted} output to draw")
            pairs.append((members[int(generator.integers(len(members)))], kind))
    return pairs


def set_pairs(flow: Flow, item: SampleSet, edges: list[ArcEdge]) -> list[tuple[ArcEdge, str]]:
    if item.edges == "all":
        pairs = [(edge, kind) for edge in edges for kind in item.kinds]
    elif item.edges == "draw":
        pairs = draw_pairs(edges, item.kinds, item.per_cell, item.pair_seed, fastest_kind(item.kinds, table_points(flow)))
    else:
        pairs = read_pairs(flow.root / item.edges, edges, item.kinds)
    review = ()
    if item.review:
        review = tuple(kind for kind in review_kinds(flow) if kind not in item.kinds)
        pairs += [pair for pair in read_pairs(flow.root / item.review, edges, item.kinds + review) if pair not in pairs]
    if item.role == "heldout":
        coverage(item, pairs, {edge.cell for edge in edges}, table_points(flow), review)
    return pairs


def fastest_kind(kinds, points: dict) -> str:
    """The kind with the fastest input, the load breaking a tie, where a rising output need not follow its input."""
    return min(kinds, key=lambda kind: (points[kind].slew_tau, -points[kind].load_ff, kind))


def coverage(item: SampleSet, pairs: list[tuple[ArcEdge, str]], cells: set[str], points: dict,
             review: tuple[str, ...] = ()) -> None:
    """A held-out set holds every cell and every kind it names, besides them only the kinds of its review pairs,
    and a rising output at every kind it names but the one with the fastest input, as a rising slew at sf follows
    its input."""
    missing = cells - {edge.cell for edge, _ in pairs}
    if missing:
        raise MonteCarloError(f"Monte Carlo {item.name}: no pair of {', '.join(sorted(missing))}")
    kinds = {kind for _, kind in pairs}
    if not set(item.kinds) <= kinds <= set(item.kinds) | set(review):
        raise MonteCarloError(f"Monte Carlo {item.name}: kinds of point {sorted(kinds)}, the set names "
                              f"{sorted(item.kinds)}")
    rising = {kind for edge, kind in pairs if edge.edge == "rise"}
    lacking = [kind for kind in item.kinds if kind not in rising and kind != fastest_kind(item.kinds, points)]
    if lacking:
        raise MonteCarloError(f"Monte Carlo {item.name}: no rising output at the {' and '.join(lacking)} points")


def sample_row(item: SampleSet, entry, sample: int, seed: int, copy: int) -> dict:
    return {"set": item.number, "role": item.role, "condition": item.condition.name, "process": item.process,
            "sample": sample, "seed": seed, "copy": copy, "cell": entry.point.edge.cell, "arc": entry.point.edge.arc,
            "edge": entry.point.edge.edge, "kind": entry.kind, "slew": entry.point.slew, "load": entry.point.load,
            "delay": entry.delay, "transition": entry.transition}


def point_at(flow: Flow, kind: str, tau: float) -> tuple[float, float]:
    point = table_points(flow)[kind]
    return point.slew_tau * tau, point.load_ff * 1e-15


def sample_points(flow: Flow, item: SampleSet, edges: list[ArcEdge], speeds: dict,
                  kind: str = "reference") -> tuple[list[Point], dict]:
    """One-cell decks of every sample at one kind of point, as the study of the transient settings runs them."""
    base = int(flow.section("montecarlo")["seed_base"])
    tau = set_tau(item, speeds)
    slew, load = point_at(flow, kind, tau)
    points, processes = [], {}
    for sample in range(item.samples):
        process = item.point(base, sample)
        processes[process.name] = process
        points += [Point(item.condition.name, item.condition.vdd, item.condition.temp, process.name, edge, slew,
                         load, tau, SAMPLE_ROUND, sample) for edge in edges]
    return points, processes


def set_tau(item: SampleSet, speeds: dict) -> float:
    if (item.condition.name, item.process) not in speeds:
        raise MonteCarloError(f"Monte Carlo {item.name}: no tau for {item.process} at {item.condition.name}")
    return speeds[(item.condition.name, item.process)]


def copy_plan(item: SampleSet, copies: int) -> list[tuple[int, int]]:
    """First sample and count of each deck; a deck is seeded with its first sample's seed."""
    if copies < 1:
        raise MonteCarloError(f"Monte Carlo {item.name}: {copies} copies a deck")
    return [(first, min(copies, item.samples - first)) for first in range(0, item.samples, copies)]


@dataclass(frozen=True)
class Sampled:
    """A measurement of one copy, with the kind of point it was taken at."""
    kind: str
    point: Point
    delay: float
    transition: float


def judge_copies(records: list[dict], points: list[Point], count: int, deck: Path) -> list[tuple[int, object]]:
    """Every copy of every point of a deck, judged on its own completion line."""
    by_copy = {(int(record["point"]), int(record["copy"])): record for record in records if "copy" in record}
    return [(copy, judge(by_copy.get((number, copy)), point, deck))
            for number, point in enumerate(points) for copy in range(count)]


def copy_rows(item: SampleSet, judged: list, first: int, seed: int, kinds: list[str]) -> list[dict]:
    failed = [(copy, entry) for copy, entry in judged if entry.failure]
    if failed:
        copy, entry = failed[0]
        raise MonteCarloError(f"Monte Carlo {item.name}: {len(failed)} measurements failed, first "
                              f"{entry.point.edge.key} sample {first + copy}: {entry.failure} ({entry.deck})")
    count = len(judged) // len(kinds)
    return [sample_row(item, Sampled(kinds[number // count], entry.point, entry.delay, entry.transition), first + copy,
                       seed, copy) for number, (copy, entry) in enumerate(judged)]


def run_copies(flow: Flow, item: SampleSet, pairs: list[tuple[ArcEdge, str]], speeds: dict, copies: int) -> list[dict]:
    """Samples of a set as copies of the cell in one deck, every pair of the cell in each deck.

    Copy c of the deck seeded with sample s's seed is sample s + c. Its draw follows the draws of the copies
    before it in the deck, so only copy 0 repeats the draw of a one-cell deck."""
    base = int(flow.section("montecarlo")["seed_base"])
    settings = flow.section("train")
    steps, retries = int(settings["steps_per_run"]), int(settings["window_retries"])
    solver = read_solver(flow.section("transient"), "copies_settle_guesses")
    extracted = flow.build / "extracted"
    tau = set_tau(item, speeds)
    drives = load_drives(flow.build / "cells" / "drives.csv")
    # A training set draws every kind of point from its own stream of seeds, so that its kinds are
    # independent samples and the scale fitted over them averages their sampling noise.
    # Each cell's decks start one seed further on than the last cell's, inside the gap that the copies of a
    # deck leave, so that no two cells share their draws.
    streams = {kind: number for number, kind in enumerate(item.kinds)} if item.draws > 1 else {}
    names = sorted({edge.cell for edge, _ in pairs})
    if len(names) > copies:
        raise MonteCarloError(f"Monte Carlo {item.name}: {len(names)} cells, more than the {copies} copies a deck "
                              f"that keep their seeds apart")
    cells = {}
    for edge, kind in pairs:
        cells.setdefault((edge.cell, streams.get(kind, 0)), []).append((edge, kind))
    pending = [(cell, first, count) for cell in sorted(cells) for first, count in copy_plan(item, copies)]
    rows = []
    for attempt in range(retries + 1):
        stretch = RETRY_STRETCH ** attempt
        runs, plans = [], {}
        for group, first, count in pending:
            cell, stream = group
            process = item.point(base, first, stream, names.index(cell))
            points = driven([Point(item.condition.name, item.condition.vdd, item.condition.temp, process.name, edge,
                                   *point_at(flow, kind, tau), tau, SAMPLE_ROUND, first)
                             for edge, kind in cells[group]], drives, item.process)
            subckt = read_subckt(extracted / f"{cell}.spice")
            key = (f"{item.condition.name}/{cell}/{item.name}/k{stream}c{first:03d}"
                   + (f"/retry{attempt}" if attempt else ""))
            runs.append(Run(key, deck_text(cell, extracted / f"{cell}.spice", subckt.ports, subckt.inputs,
                                           points[0].edge.output, process, points, round(steps * stretch), stretch,
                                           solver=solver, copies=count, shift=retry_shift(attempt, retries))))
            plans[key] = (group, first, count, points, process.seed)
        still = []
        for result in run_many(runs, flow.kit, flow.build / "runs" / "montecarlo", flow.jobs):
            group, first, count, points, seed = plans[result.key]
            judged = judge_copies(result.records, points, count, result.folder / "deck.sp")
            if any(entry.failure for _, entry in judged) and attempt < retries:
                still.append((group, first, count))
                continue
            rows += copy_rows(item, judged, first, seed, [kind for _, kind in cells[group]])
        pending = still
        if not pending:
            break
    return sorted(rows, key=lambda row: (row["cell"], row["arc"], row["edge"], row["kind"], row["sample"]))


def nominal_rows(flow: Flow, item: SampleSet, pairs: list[tuple[ArcEdge, str]], speeds: dict) -> list[dict]:
    """The corner's own nominal run at every held-out pair, which the sample mean is compared with."""
    tau = set_tau(item, speeds)
    process = corner_point(item.process)
    points = [Point(item.condition.name, item.condition.vdd, item.condition.temp, process.name, edge,
                    *point_at(flow, kind, tau), tau, SAMPLE_ROUND, number)
              for number, (edge, kind) in enumerate(pairs)]
    measured = run_points(flow, points, "mc-nominal", {process.name: process}, flow.build / "extracted",
                          timing_only=True)
    failed = [entry for entry in measured if entry.failure]
    if failed:
        raise MonteCarloError(f"nominal run at {item.corner}: {failed[0].point.edge.key} "
                              f"{failed[0].failure} ({failed[0].deck})")
    kinds = {number: kind for number, (_, kind) in enumerate(pairs)}
    return [{"set": item.number, "condition": item.condition.name, "process": item.process,
             "cell": entry.point.edge.cell, "arc": entry.point.edge.arc, "edge": entry.point.edge.edge,
             "kind": kinds[entry.point.index], "slew": entry.point.slew, "load": entry.point.load,
             "delay": entry.delay, "transition": entry.transition}
            for entry in sorted(measured, key=lambda entry: entry.point.index)]


def run_montecarlo(flow: Flow) -> Path:
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    edges = edges_of(flow)
    copies = int(flow.section("montecarlo")["copies"])
    rows, nominal = [], []
    for item in read_sets(flow):
        pairs = set_pairs(flow, item, edges)
        if item.role == "heldout":
            nominal += nominal_rows(flow, item, pairs, speeds)
        rows += run_copies(flow, item, pairs, speeds, copies)
        print(f"montecarlo {item.name} ({item.role}, {item.process} {item.condition.name}): "
              f"{item.samples} samples of {len(pairs)} arc edges and points")
    out = flow.build / "cells" / "mc.csv"
    write_rows(out, rows, COLUMNS)
    write_rows(flow.build / "cells" / "mc_nominal.csv", nominal, NOMINAL_COLUMNS)
    return out


def write_rows(path: Path, rows: list[dict], columns: list[str]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6e}" if isinstance(value, float) else value)
                             for key, value in row.items()})
