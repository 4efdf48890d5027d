import csv
import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np

from egret.cells.montecarlo import SampleSet, sample_points
from egret.cells.speeds import load_speeds
from egret.cells.train import corner_plan, edges_of, process_map
from egret.cells.transient import read_solver, run_points
from egret.corners import Condition

EDGE_STRIDE = 3                          # every third arc edge in key order
CORNER_POINTS = 12                       # the four box corners and the first eight Sobol points of each corner
SIGMA_CELLS = ("sg13g2_inv_8", "sg13g2_nor2b_1", "sg13g2_xor2_1")
SIGMA_SET = SampleSet(1, "training", "tt", Condition(0.40, -40.0), 50)
FIGURE_PCT = 0.2                         # largest change of a delay or slew
SIGMA_COUNT = 200                        # held-out samples, whose sampling error a sigma change is judged against
SIGMA_SHARE = 0.1

# VARIANTS
# Each changes the flow's settings by these entries; steps divide the step span into the largest time step
VARIANTS = {
    "base": {},
    "fine": {"steps": 4000, "reltol": 1e-5},
    "keep": {"keep": "measured"},
    "reltol3e-4": {"reltol": 3e-4},
    "reltol1e-3": {"reltol": 1e-3},
    "gear": {"method": "gear"},
    "steps500": {"steps": 500},
    "steps250": {"steps": 250},
    "settle4": {"settle": 4.0},
    "settle3": {"settle": 3.0},
    "settle2": {"settle": 2.0},
    "window4steps500": {"settle": 4.0, "step_guesses": 4.0, "steps": 500},
}
COLUMNS = ["variant", "transients", "failed", "retried", "time_points", "core_seconds", "cost_ratio", "delay_pct", "delay_ps",
           "slew_pct", "slew_ps", "sigma_pct", "passes", "fine_delay_pct", "fine_slew_pct", "energy_pct"]
FINE = "fine"                            # the converged run every variant is also compared with
KEYS = {"settle": "settle_guesses", "step_guesses": "step_guesses", "reltol": "reltol", "method": "method",
        "keep": "keep"}


def parse_variant(text: str) -> dict:
    """A variant given on the command line, as name=key:value,key:value."""
    name, _, body = text.partition("=")
    if not name or not body:
        raise ValueError(f"variant '{text}' is not name=key:value,...")
    if name in ("base", FINE):
        raise ValueError(f"variant '{text}': {name} is the study's own reference")
    entries = {}
    for item in body.split(","):
        key, _, value = item.partition(":")
        if key == "steps":
            entries[key] = int(value)
        elif key in ("settle", "step_guesses", "reltol"):
            entries[key] = float(value)
        elif key in ("method", "keep"):
            entries[key] = value
        else:
            raise ValueError(f"variant '{text}': unknown setting '{key}'")
    return {name: entries}


def variant_settings(flow, entries: dict) -> tuple:
    """Solver and step count of a variant, checked as the flow's own settings are."""
    settings = dict(flow.section("transient"))
    for key, value in entries.items():
        if key != "steps":
            settings[KEYS[key]] = value
    steps = int(entries.get("steps", flow.section("train")["steps_per_run"]))
    if steps < 1:
        raise ValueError(f"variant {entries}: {steps} steps")
    return read_solver(settings), steps


def study_points(flow, edges, speeds):
    chosen = sorted(edges, key=lambda edge: edge.key)[::EDGE_STRIDE]
    points = [point for point in corner_plan(flow, chosen, speeds) if point.index < CORNER_POINTS]
    sigma_edges = [edge for edge in edges if edge.cell in SIGMA_CELLS]
    samples, processes = sample_points(flow, SIGMA_SET, sigma_edges, speeds)
    return points, samples, processes


def ledger_rows(build: Path) -> list[dict]:
    path = build / "bench" / "ledger.csv"
    if not path.exists():
        return []
    with path.open() as handle:
        return list(csv.DictReader(handle))


def ledger_cost(rows: list[dict], stages: set[str]) -> tuple[float, int]:
    """ngspice seconds and retried decks of the stages, over the ledger rows that one variant added."""
    seconds, retried = 0.0, 0
    for row in rows:
        if row["stage"] in stages and row["cached"] == "0":
            seconds += float(row["seconds"])
            retried += "retry" in row["key"]
    return seconds, retried


def change(value: float, reference: float) -> tuple[float, float]:
    return abs(value / reference - 1) * 100, abs(value - reference) * 1e12


def worst_changes(base: dict, other: dict, figure: str) -> tuple[float, float, bool]:
    """Worst change in percent and in ps over the points both measured, and whether every point holds."""
    worst_pct, worst_ps, holds = 0.0, 0.0, True
    for key, reference in base.items():
        if key not in other:
            return math.inf, math.inf, False
        pct, ps = change(getattr(other[key], figure), getattr(reference, figure))
        worst_pct, worst_ps = max(worst_pct, pct), max(worst_ps, ps)
        holds &= pct <= FIGURE_PCT
    return worst_pct, worst_ps, holds


def energy_change(base: dict, other: dict) -> float:
    """Worst change of internal energy, over the energy plus the load's C V^2, which keeps a scale where the
    internal energy crosses zero."""
    worst = 0.0
    for key, reference in base.items():
        if key not in other:
            return math.inf
        point = reference.point
        scale = abs(reference.energy) + point.load * point.vdd ** 2
        worst = max(worst, abs(other[key].energy - reference.energy) / scale * 100)
    return worst


def spreads(measured: list) -> dict:
    values: dict[tuple, list] = {}
    for item in measured:
        for figure in ("delay", "transition"):
            values.setdefault((item.point.edge.key, figure), []).append(getattr(item, figure))
    return {key: float(np.std(np.log(np.array(series)), ddof=1)) for key, series in values.items()}


def run_study(flow, only: list[str] | None = None, extra: dict | None = None) -> Path:
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    edges = edges_of(flow)
    points, samples, processes = study_points(flow, edges, speeds)
    variants = dict(VARIANTS, **(extra or {}))
    names = ["base", FINE] + [name for name in (only or variants) if name not in ("base", FINE)]
    results = {}
    for name in names:
        solver, steps = variant_settings(flow, variants[name])
        stages = {f"study-{name}", f"study-mc-{name}"}
        for stage in stages:
            shutil.rmtree(flow.build / "runs" / stage, ignore_errors=True)
        before = len(ledger_rows(flow.build))
        arcs = run_points(flow, points, f"study-{name}", process_map(flow), flow.build / "extracted", solver, steps)
        monte = run_points(flow, samples, f"study-mc-{name}", processes, flow.build / "extracted", solver, steps)
        seconds, retried = ledger_cost(ledger_rows(flow.build)[before:], stages)
        failed = [item for item in arcs + monte if item.failure]
        results[name] = (arcs, monte, seconds, retried, failed)
        print(f"study {name}: {seconds:.1f} core-s, {len(failed)} failed, {retried} decks retried")
    base_arcs, base_monte, base_seconds = results["base"][:3]
    if results["base"][4]:
        raise RuntimeError(f"the base settings failed {len(results['base'][4])} points")
    reference = {item.point.key: item for item in base_arcs}
    fine = {item.point.key: item for item in results[FINE][0] if not item.failure}
    base_spread = spreads(base_monte)
    sigma_bound = SIGMA_SHARE * 100 / math.sqrt(2 * (SIGMA_COUNT - 1))
    rows = []
    for name in names:
        arcs, monte, seconds, retried, failed = results[name]
        measured = {item.point.key: item for item in arcs if not item.failure}
        delay = worst_changes(reference, measured, "delay")
        slew = worst_changes(reference, measured, "transition")
        fine_delay = worst_changes(fine, measured, "delay")[0]
        fine_slew = worst_changes(fine, measured, "transition")[0]
        sigma = 0.0
        if not any(item.failure for item in monte):
            spread = spreads(monte)
            sigma = max(abs(spread[key] / value - 1) * 100 for key, value in base_spread.items())
        else:
            sigma = math.inf
        kept = [item.fields.get("steps", math.nan) for item in arcs + monte if not item.failure]
        passes = not failed and delay[2] and slew[2] and sigma <= sigma_bound
        rows.append({"variant": name, "transients": len(arcs) + len(monte), "failed": len(failed),
                     "retried": retried, "time_points": f"{np.mean(kept):.0f}", "core_seconds": f"{seconds:.1f}", "cost_ratio": f"{seconds / base_seconds:.3f}",
                     "delay_pct": f"{delay[0]:.3f}", "delay_ps": f"{delay[1]:.3f}", "slew_pct": f"{slew[0]:.3f}",
                     "slew_ps": f"{slew[1]:.3f}", "sigma_pct": f"{sigma:.3f}", "passes": int(passes),
                     "fine_delay_pct": f"{fine_delay:.3f}", "fine_slew_pct": f"{fine_slew:.3f}",
                     "energy_pct": f"{energy_change(reference, measured):.3f}"})
    out = flow.build / "reports" / "settings.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"bounds: delay and slew {FIGURE_PCT} %, sigma {sigma_bound:.2f} %")
    for row in rows:
        print(" ".join(f"{key}={value}" for key, value in row.items()))
    return out


# WINDOWS OF THE FLOW'S TIMING RUNS

WINDOW_STAGES = ("montecarlo", "mc-nominal", "heldout")


def window_cost(flow, guesses: list[float]) -> Path:
    """Cost of the Monte Carlo and gate runs of the CI build with each window, both timing windows set alike.

    Each window builds in its own folder beside build/, from the extracted netlists, arcs and speeds of build/."""
    from egret.cells.montecarlo import run_montecarlo
    from egret.cells.train import run_heldout

    rows = []
    for value in guesses:
        build = flow.root / f"{flow.settings['build']}_window{value:g}"
        shutil.rmtree(build, ignore_errors=True)
        (build / "cells").mkdir(parents=True)
        shutil.copytree(flow.build / "extracted", build / "extracted")
        for name in ("arcs.json", "speeds.csv"):
            shutil.copy(flow.build / "cells" / name, build / "cells" / name)
        settings = dict(flow.settings, build=build.name,
                        transient=dict(flow.section("transient"), timing_settle_guesses=value,
                                       copies_settle_guesses=value))
        trial = replace(flow, settings=settings)
        run_montecarlo(trial)
        run_heldout(trial)
        ledger = ledger_rows(build)
        for kind, chosen in (("one-cell Monte Carlo", lambda row: row["stage"] in ("montecarlo", "mc-nominal")
                              and "set21" not in row["key"]),
                             ("held-out copies", lambda row: row["stage"] == "montecarlo" and "set21" in row["key"]),
                             ("gate", lambda row: row["stage"] == "heldout")):
            mine = [row for row in ledger if chosen(row)]
            seconds, retried = ledger_cost(mine, set(WINDOW_STAGES))
            rows.append({"guesses": value, "runs": kind, "decks": len(mine), "retried": retried,
                         "core_seconds": f"{seconds:.1f}"})
        shutil.rmtree(build)
    out = flow.build / "reports" / "windows.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["guesses", "runs", "decks", "retried", "core_seconds"])
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(" ".join(f"{key}={value}" for key, value in row.items()))
    return out
