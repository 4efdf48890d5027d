import csv
from pathlib import Path

import numpy as np

from egret.cells.drive import run_drives
from egret.config import Flow
from egret.devices.process import all_points
from egret.spice.deck import render
from egret.spice.run import Run, SpiceError, run_many

FIRST_WINDOWS = (20e-9, 1e-6, 50e-6, 2e-3)
WINDOW_TAUS = 100.0                      # window of the other points, in tt delays


def chain_deck(point, condition, netlist: Path, stages: int, edge: float, window: float) -> str:
    chain = [f"X{stage} n{stage} n{stage - 1} VDD VSS sg13g2_inv_8" for stage in range(1, stages + 2)]
    half = condition.vdd / 2.0
    middle = stages // 2 + 1
    points = [
        f"tran {window / 2000:.4e} {window:.4e} 0 {window / 1000:.4e}",
        f"meas tran fall_in when v(n{middle - 1})={half:.6g} rise=1",
        f"meas tran fall_out when v(n{middle})={half:.6g} fall=1",
        f"meas tran rise_in when v(n{middle - 1})={half:.6g} fall=1",
        f"meas tran rise_out when v(n{middle})={half:.6g} rise=1",
        f"meas tran last_fall when v(n{stages + 1})={half:.6g} fall=1",
        f"meas tran last_rise when v(n{stages + 1})={half:.6g} rise=1",
        "let steps = length(time)",
        "let reached = time[steps - 1]",
        'echo "EGRET reached=$&reached fall_in=$&fall_in fall_out=$&fall_out rise_in=$&rise_in '
        'rise_out=$&rise_out last_fall=$&last_fall last_rise=$&last_rise"',
    ]
    start = window / 100.0
    return render("inv_chain.sp", vdd=f"{condition.vdd:.6g}", temp=f"{condition.temp:g}",
                  point=point.name, models=point.model_lines(), netlist=netlist,
                  t0=f"{start:.4e}", t1=f"{start + edge / 0.6:.4e}", t2=f"{window / 2:.4e}",
                  t3=f"{window / 2 + edge / 0.6:.4e}", chain="\n".join(chain), points="\n".join(points))


def chain_delays(record: dict, window: float) -> tuple[float, float] | None:
    names = ("reached", "fall_in", "fall_out", "rise_in", "rise_out", "last_fall", "last_rise")
    if any(name not in record or not np.isfinite(record[name]) for name in names):
        return None
    if record["reached"] < window * (1 - 1e-4):
        return None
    first, second = sorted((record["last_fall"], record["last_rise"]))
    if not (first < window / 2 < second < window):
        return None
    return record["fall_out"] - record["fall_in"], record["rise_out"] - record["rise_in"]


def settle(flow, netlist, stages, edge, jobs_for, windows_for) -> dict:
    found, pending = {}, list(jobs_for)
    for attempt in range(len(FIRST_WINDOWS)):
        runs, plans = [], {}
        for condition, point in pending:
            window = windows_for(condition, point, attempt)
            key = f"{condition.name}/{point.name}/w{window:.0e}"
            runs.append(Run(key, chain_deck(point, condition, netlist, stages, edge, window)))
            plans[key] = (condition, point, window)
        results = run_many(runs, flow.kit, flow.build / "runs" / "speeds", flow.jobs)
        still = []
        for result in results:
            condition, point, window = plans[result.key]
            delays = chain_delays(result.records[-1], window) if result.records else None
            if delays is None:
                still.append((condition, point))
            else:
                found[(condition.name, point.name)] = (condition, point, delays, window)
        pending = still
        if not pending:
            return found
    names = ", ".join(f"{condition.name}/{point.name}" for condition, point in pending)
    raise SpiceError(f"inv_8 chain did not settle after {len(FIRST_WINDOWS)} windows at {names}")


def run_speeds(flow: Flow) -> Path:
    settings = flow.section("speeds")
    netlist = flow.build / "extracted" / "sg13g2_inv_8.spice"
    if not netlist.exists():
        raise FileNotFoundError(f"{netlist}: run 'make extract' first")
    edge = float(settings["slew_edge_ps"]) * 1e-12
    stages = int(settings["stages"])
    points = all_points(flow.section("process"))
    typical = [(condition, point) for condition in flow.conditions for point in points if point.name == "tt"]
    found = settle(flow, netlist, stages, edge, typical, lambda condition, point, attempt: FIRST_WINDOWS[attempt])
    tau_tt = {condition.name: sum(found[(condition.name, "tt")][2]) / 2 for condition, _ in typical}
    others = [(condition, point) for condition in flow.conditions for point in points if point.name != "tt"]
    found.update(settle(flow, netlist, stages, edge, others,
                        lambda condition, point, attempt: WINDOW_TAUS * tau_tt[condition.name] * 10 ** attempt))
    out = flow.build / "cells" / "speeds.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["condition", "vdd", "temp", "point", "tau", "fall", "rise", "window"])
        for key in sorted(found):
            condition, point, (fall, rise), window = found[key]
            writer.writerow([condition.name, condition.vdd, condition.temp, point.name,
                             f"{(fall + rise) / 2:.6e}", f"{fall:.6e}", f"{rise:.6e}", f"{window:.3e}"])
    run_drives(flow, load_speeds(out), flow.conditions, points)
    return out


def load_speeds(path: Path) -> dict:
    if not path.exists():
        raise FileNotFoundError(f"{path}: run 'make speeds' first")
    speeds = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            tau = float(row["tau"])
            if not tau > 0:
                raise ValueError(f"{path}: tau {row['tau']} at {row['condition']}/{row['point']}")
            speeds[(row["condition"], row["point"])] = tau
    return speeds
