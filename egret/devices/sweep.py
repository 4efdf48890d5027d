import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from egret.cells.netlist import read_subckt
from egret.config import Flow
from egret.devices import ekv
from egret.devices.process import ProcessPoint, all_points
from egret.spice.deck import render
from egret.spice.run import Run, SpiceError, run_many

DRAINS = (("full", 1.0), ("half", 0.5))


@dataclass(frozen=True, order=True)
class Geometry:
    kind: str
    w: float
    l: float

    @property
    def name(self) -> str:
        return f"{self.kind}_w{self.w * 1e6:.2f}_l{self.l * 1e6:.2f}".replace(".", "p")


def geometries(extracted: Path, cells: list[str]) -> list[Geometry]:
    found = set()
    for cell in cells:
        for kind, w, l in read_subckt(extracted / f"{cell}.spice").geometries():
            found.add(Geometry(kind, round(w, 12), round(l, 12)))
    if not found:
        raise ValueError(f"{extracted}: no device in {', '.join(cells)}")
    return sorted(found)


def device_lines(shapes: list[Geometry], vdd: float, drains=DRAINS) -> tuple[str, list[str]]:
    lines, currents = [], []
    for index, shape in enumerate(shapes):
        for tag, share in drains:
            node = f"d{index}{tag}"
            sign = 1.0 if shape.kind == "nmos" else -1.0
            gate = "g" if shape.kind == "nmos" else "gp"
            lines.append(f"V{node} {node} 0 {sign * share * vdd:.6g}")
            lines.append(f"X{node} {node} {gate} 0 0 sg13_lv_{shape.kind} w={shape.w:.6e} l={shape.l:.6e}")
            currents.append(f"i(V{node})")
    return "\n".join(lines), currents


def sweep_deck(point: ProcessPoint, vdd: float, temp: float, shapes: list[Geometry], settings: dict) -> str:
    devices, currents = device_lines(shapes, vdd)
    return render("device_sweep.sp", models=point.model_lines(), temp=f"{temp:g}",
                  reltol=settings["reltol"], devices=devices,
                  vgmax=f"{vdd + settings['vgs_overdrive']:.6g}", step=f"{settings['vgs_step']:.6g}",
                  currents=" ".join(currents))


def read_sweep(path: Path, shapes: list[Geometry]) -> dict:
    if not path.exists():
        raise SpiceError(f"{path}: sweep output missing")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    data = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    expected = 1 + len(shapes) * len(DRAINS)
    if len(header) != expected or data.ndim != 2 or data.shape[1] != expected:
        raise SpiceError(f"{path}: {len(header)} columns, expected {expected}")
    sweep = {"vgs": data[:, 0]}
    column = 1
    for shape in shapes:
        for tag, _ in DRAINS:
            sweep[(shape.name, tag)] = np.abs(data[:, column])
            column += 1
    return sweep


def run_sweeps(flow: Flow) -> Path:
    settings = flow.section("sweep")
    shapes = geometries(flow.build / "extracted", all_cells(flow))
    points = all_points(flow.section("process"))
    runs, index = [], []
    for condition in flow.conditions:
        for point in points:
            key = f"{condition.name}/{point.name}"
            runs.append(Run(key, sweep_deck(point, condition.vdd, condition.temp, shapes, settings)))
            index.append((key, condition, point))
    results = {result.key: result for result in run_many(runs, flow.kit, flow.build / "runs" / "sweeps", flow.jobs)}
    out = flow.build / "devices" / "sweeps.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["condition", "vdd", "temp", "point", "geometry", "kind", "w", "l", "drain", "vgs", "id"])
        for key, condition, point in index:
            result = results[key]
            if not any(record.get("done") == 1 for record in result.records):
                raise SpiceError(f"{result.folder / 'deck.sp'}: sweep did not complete")
            sweep = read_sweep(result.folder / "sweep.txt", shapes)
            for shape in shapes:
                for tag, _ in DRAINS:
                    for vgs, current in zip(sweep["vgs"], sweep[(shape.name, tag)]):
                        writer.writerow([condition.name, condition.vdd, condition.temp, point.name, shape.name,
                                         shape.kind, shape.w, shape.l, tag, f"{vgs:.6g}", f"{current:.9e}"])
    return out


def all_cells(flow: Flow) -> list[str]:
    import tomllib
    config = tomllib.loads(flow.signoff_config.read_text())
    return list(config["library"]["cells"])


def load_sweeps(path: Path):
    import pandas as pd
    if not path.exists():
        raise FileNotFoundError(f"{path}: run 'make sweeps' first")
    return pd.read_csv(path)


def kept_rows(path: Path, only: str | None) -> list[dict]:
    """Rows of an earlier report that a refit of one condition leaves as they are."""
    if only is None:
        return []
    import pandas as pd
    if not path.exists():
        raise FileNotFoundError(f"{path}: a refit of {only} needs the full report, run the whole step first")
    frame = pd.read_csv(path, dtype=str, keep_default_na=False)
    if only not in set(frame.condition):
        raise ValueError(f"{path}: holds no row of {only}")
    return frame[frame.condition != only].to_dict("records")


def fit_all(flow: Flow, only: str | None = None) -> Path:
    settings = flow.section("sweep")
    frame = load_sweeps(flow.build / "devices" / "sweeps.csv")
    out = flow.build / "devices" / "ekv.csv"
    kept = kept_rows(out, only)
    rows = []
    for (condition, point, geometry), group in frame[frame.drain == "full"].groupby(
            ["condition", "point", "geometry"], sort=True):
        if only is not None and condition != only:
            continue
        vdd, temp, w, l = (float(group[name].iloc[0]) for name in ("vdd", "temp", "w", "l"))
        try:
            fit = ekv.fit_sweep(group.vgs.to_numpy(), group.id.to_numpy(), vdd, temp, w, l,
                                int(settings["min_fit_points"]))
        except ekv.FitError as error:
            raise ekv.FitError(f"{condition}/{point}/{geometry}: {error}") from error
        half = frame[(frame.drain == "half") & (frame.condition == condition) & (frame.point == point)
                     & (frame.geometry == geometry)]
        id_half = float(np.interp(vdd, half.vgs.to_numpy(), half.id.to_numpy()))
        row = {"condition": condition, "vdd": vdd, "temp": temp, "point": point, "geometry": geometry,
               "kind": group.kind.iloc[0], "w": w, "l": l, "n": fit.n, "ut": fit.ut, "n_ut": fit.n_ut,
               "is": fit.specific_current, "is0": fit.specific_current_square, "vt0": fit.vt0,
               "ic_on": fit.ic_on, "id_half": id_half, "fit_points": fit.fit_points}
        for ic, value in zip(ekv.IC_GRID, fit.gm_id_curve):
            row[f"gmid_ic_{ic:.3g}"] = value
        rows.append(row)
    if not rows:
        raise ValueError(f"{flow.build / 'devices' / 'sweeps.csv'}: no sweep of condition {only}")
    rows = [{name: (f"{value:.9g}" if isinstance(value, float) else value) for name, value in row.items()}
            for row in rows]
    rows = sorted(kept + rows, key=lambda row: (row["condition"], row["point"], row["geometry"]))
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return out


def load_fits(path: Path):
    import pandas as pd
    if not path.exists():
        raise FileNotFoundError(f"{path}: run 'make fit' first")
    return pd.read_csv(path)


def fit_from_row(row) -> ekv.EKVFit:
    curve = np.array([row[f"gmid_ic_{ic:.3g}"] for ic in ekv.IC_GRID], dtype=float)
    return ekv.EKVFit(n=float(row["n"]), ut=float(row["ut"]), specific_current=float(row["is"]),
                      specific_current_square=float(row["is0"]), vt0=float(row["vt0"]),
                      ic_on=float(row["ic_on"]), fit_points=int(row["fit_points"]), gm_id_curve=curve)


def playback_voltages(fit: ekv.EKVFit, settings: dict, seed: int, step: float, vgmax: float) -> np.ndarray:
    low = fit.vt0 + fit.n_ut * ekv.pinch_for(float(settings["ic_min"]))
    high = fit.vt0 + fit.n_ut * ekv.pinch_for(float(settings["ic_max"]))
    low, high = max(low, step), min(high, vgmax)
    generator = np.random.default_rng(seed)
    voltages = np.sort(generator.uniform(low, high, int(settings["points"])))
    on_grid = np.abs(voltages / step - np.round(voltages / step)) < 0.02
    voltages[on_grid] += 0.25 * step
    return voltages
