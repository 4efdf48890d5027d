import csv
from pathlib import Path

import numpy as np

from egret.config import Flow
from egret.devices import ekv
from egret.devices.process import all_points
from egret.devices.sweep import DRAINS, all_cells, device_lines, fit_from_row, geometries, kept_rows, load_fits, \
    playback_voltages
from egret.spice.deck import render
from egret.spice.run import Run, SpiceError, run_many


def playback_deck(point, condition, shapes, voltages: dict, settings: dict) -> str:
    devices, _ = device_lines(shapes, condition.vdd, drains=DRAINS[:1])
    lines = []
    for index, shape in enumerate(shapes):
        for number, voltage in enumerate(voltages[shape.name]):
            lines.append(f"alter vg dc = {voltage:.9g}")
            lines.append("op")
            lines.append(f'echo "EGRET geometry={index} sample={number} vg={voltage:.9g} id=$&i(Vd{index}full)"')
    return render("device_playback.sp", models=point.model_lines(), temp=f"{condition.temp:g}",
                  reltol=settings["reltol"], devices=devices, points="\n".join(lines))


def run_playback(flow: Flow, only: str | None = None) -> Path:
    sweep_settings = flow.section("sweep")
    settings = flow.section("playback")
    shapes = geometries(flow.build / "extracted", all_cells(flow))
    fits = load_fits(flow.build / "devices" / "ekv.csv")
    points = all_points(flow.section("process"))
    runs, plans = [], {}
    for condition_index, condition in enumerate(flow.conditions):
        if only is not None and condition.name != only:
            continue
        for point_index, point in enumerate(points):
            voltages, models = {}, {}
            for shape_index, shape in enumerate(shapes):
                row = fits[(fits.condition == condition.name) & (fits.point == point.name)
                           & (fits.geometry == shape.name)]
                if len(row) != 1:
                    raise ValueError(f"ekv.csv holds {len(row)} fits for {condition.name}/{point.name}/{shape.name}")
                fit = fit_from_row(row.iloc[0])
                seed = int(settings["seed"]) + 100000 * condition_index + 100 * point_index + shape_index
                voltages[shape.name] = playback_voltages(fit, settings, seed, float(sweep_settings["vgs_step"]),
                                                         condition.vdd + float(sweep_settings["vgs_overdrive"]))
                models[shape.name] = fit
            key = f"{condition.name}/{point.name}"
            runs.append(Run(key, playback_deck(point, condition, shapes, voltages, sweep_settings)))
            plans[key] = (condition, point, voltages, models)
    rows = []
    for result in run_many(runs, flow.kit, flow.build / "runs" / "playback", flow.jobs):
        condition, point, voltages, models = plans[result.key]
        found = {(int(record["geometry"]), int(record["sample"])): record for record in result.records}
        for shape_index, shape in enumerate(shapes):
            fit = models[shape.name]
            for number, voltage in enumerate(voltages[shape.name]):
                record = found.get((shape_index, number))
                if record is None or not np.isfinite(record["id"]):
                    raise SpiceError(f"{result.folder / 'deck.sp'}: no operating point for {shape.name} at {voltage:.4f} V")
                measured = abs(record["id"])
                model = float(ekv.drain_current(voltage, fit))
                rows.append({"condition": condition.name, "point": point.name, "geometry": shape.name,
                             "vg": voltage, "ic": measured / fit.specific_current, "id_psp": measured,
                             "id_ekv": model, "error_pct": 100.0 * (model - measured) / measured})
    out = flow.build / "reports" / "playback.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    kept = kept_rows(out, only)
    rows = [{name: (f"{value:.6g}" if isinstance(value, float) else value) for name, value in row.items()}
            for row in rows]
    order = {condition.name: index for index, condition in enumerate(flow.conditions)}
    rows = sorted(kept + rows, key=lambda row: order[row["condition"]])
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return out


def judge_playback(path: Path, bound_pct: float, ic_min: float, ic_max: float) -> tuple[bool, list[str]]:
    import pandas as pd
    if not path.exists():
        raise FileNotFoundError(f"{path}: playback report missing")
    try:
        frame = pd.read_csv(path)
    except (pd.errors.EmptyDataError, pd.errors.ParserError) as error:
        raise ValueError(f"{path}: playback report unreadable: {error}") from error
    missing = {"condition", "point", "geometry", "ic", "error_pct"} - set(frame.columns)
    if missing:
        raise ValueError(f"{path}: playback report lacks {', '.join(sorted(missing))}")
    if frame.empty:
        raise ValueError(f"{path}: playback report is empty")
    inside = frame[(frame.ic > ic_min) & (frame.ic < ic_max)]
    if inside.empty:
        raise ValueError(f"{path}: no playback point lies in {ic_min:g} < IC < {ic_max:g}")
    lines, passed = [], True
    for (condition, geometry), group in inside.groupby(["condition", "geometry"], sort=True):
        worst = group.loc[group.error_pct.abs().idxmax()]
        ok = abs(worst.error_pct) <= bound_pct
        passed &= ok
        lines.append(f"{'pass' if ok else 'FAIL'} playback {condition} {geometry}: worst {worst.error_pct:+.1f} % "
                     f"at {worst.point}, IC {worst.ic:.3g} ({len(group)} points, bound {bound_pct:g} %)")
    return passed, lines
