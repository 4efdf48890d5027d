import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.special import lambertw

from egret.cells.edges import ArcEdge, geometry_name
from egret.model import features as feat
from egret.model.features import Device, DeviceTable

MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
PELGROM = re.compile(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_delvto_mm\s*=\s*(\S+)\s*$")
SIGMA_FIGURES = ("delay", "transition")
VT_STEP = 1e-3                           # V, central difference of the stage model in VT0


class SigmaError(ValueError):
    pass


def pelgrom_coefficients(path: Path) -> dict[str, float]:
    """A_VT of each device kind in V um, as the kit scales delvto by 1/sqrt(m l w) in um^2."""
    if not path.exists():
        raise SigmaError(f"{path}: the kit's mismatch file is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = PELGROM.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SigmaError(f"{path}:{number}: unreadable delvto coefficient '{match.group(2)}'") from None
        if not value > 0:
            raise SigmaError(f"{path}:{number}: delvto coefficient {value} is not positive")
        found[match.group(1)] = value
    absent = {"nmos", "pmos"} - set(found)
    if absent:
        raise SigmaError(f"{path}: no delvto coefficient for {', '.join(sorted(absent))}")
    return found


def sigma_vt(coefficient: float, width: float, length: float, fingers: int) -> float:
    """Pelgrom sigma of VT0 over the fingers in parallel, each drawn on its own, V."""
    return coefficient / math.sqrt(width * length * 1e12 * fingers)


def gm_over_id(device: Device) -> float:
    """gm/ID at VGS = VDD from the EKV interpolation, 1/V."""
    ic = device.ic_on
    return (math.sqrt(1 + 4 * ic) - 1) / (2 * ic) / device.n_ut


def spread(values) -> float:
    """Standard deviation of ln(values), the spread s of a lognormal figure."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SigmaError(f"{values.size} samples, a spread needs two")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise SigmaError("a sample is not finite and positive, so its logarithm has no spread")
    return float(np.std(np.log(values), ddof=1))


def sigma_over_mean(s: float) -> float:
    return math.sqrt(math.expm1(s * s))


def forward_ic(device: Device, gate: float) -> float:
    charge = float(np.real(lambertw(2 * math.exp(min((gate - device.vt0) / device.n_ut, feat.DRIVE_MAX))))) / 2
    return charge * charge + charge


def shifted(device: Device, delta: float, vdd: float) -> Device:
    """The device with VT0 raised by delta, its measured IC at VDD scaled as the EKV law moves."""
    moved = dataclasses.replace(device, vt0=device.vt0 + delta)
    return dataclasses.replace(moved, ic_on=device.ic_on * forward_ic(moved, vdd) / forward_ic(device, vdd))


def stages_of(edge: ArcEdge) -> list:
    return list(edge.inner) + [edge]


def chain_with(devices: DeviceTable, condition: str, process: str, edge: ArcEdge, vdd: float,
               moved: int | None = None, delta: float = 0.0) -> feat.Chain:
    """The arc edge's stage chain, with the on device of stage moved shifted by delta in VT0."""
    ramps = []
    for number, stage in enumerate(stages_of(edge)):
        on = devices.get(condition, process, geometry_name(stage.on_device))
        off = devices.get(condition, process, geometry_name(stage.off_device))
        if number == moved:
            on = shifted(on, delta, vdd)
        ramps.append(feat.ramp_between(on, off, stage, vdd, f"{condition}/{process}/{edge.key} stage {number}"))
    stages = stages_of(edge)
    return feat.Chain(tuple((ramp, stage.c_load) for ramp, stage in zip(ramps[:-1], stages[:-1])), ramps[-1])


def stage_figures(chain: feat.Chain, edge: ArcEdge, vdd: float, slew: float, load: float) -> tuple[float, float]:
    """Switching time (input ramp start to output 50 %) and output slew of the stage model."""
    switching = float(feat.delay_estimate(chain, edge.c_int, vdd, slew, load))
    transition = float(feat.ramp_slew(chain, edge.c_int, vdd, slew, load))
    if not (switching > 0 and transition > 0):
        raise SigmaError(f"{edge.key}: stage model gives switching time {switching} and slew {transition}")
    return switching, transition


def vt_spreads(devices: DeviceTable, coefficients: dict, condition: str, process: str, edge: ArcEdge, vdd: float,
               slew: float, load: float) -> tuple[float, float]:
    """Spread of ln(switching time) and ln(slew) that the VT0 mismatch of the devices the arc turns on
    gives in the EKV stage model, every stage on its own draw.

    For one stage whose drive sets the delay this is gm/ID times sigma(VT0) of its on device."""
    switching, transition = 0.0, 0.0
    for number, stage in enumerate(stages_of(edge)):
        kind, width, length = stage.on_device
        sigma = sigma_vt(coefficients[kind], width, length, stage.fingers * stage.stack)
        high = stage_figures(chain_with(devices, condition, process, edge, vdd, number, VT_STEP / 2),
                             edge, vdd, slew, load)
        low = stage_figures(chain_with(devices, condition, process, edge, vdd, number, -VT_STEP / 2),
                            edge, vdd, slew, load)
        switching += (math.log(high[0] / low[0]) / VT_STEP * sigma) ** 2
        transition += (math.log(high[1] / low[1]) / VT_STEP * sigma) ** 2
    return math.sqrt(switching), math.sqrt(transition)


def predictors(devices: DeviceTable, coefficients: dict, condition: str, process: str, edge: ArcEdge, vdd: float,
               slew: float, load: float, delay: float) -> dict:
    """The VT0 spreads of delay and slew at one point, the switching time's spread carried to the
    50 %-to-50 % delay by the nominal delay, as the input ramp's share does not vary."""
    if not delay > 0:
        raise SigmaError(f"{condition}/{process}/{edge.key}: nominal delay {delay} is not positive")
    switching, transition = vt_spreads(devices, coefficients, condition, process, edge, vdd, slew, load)
    return {"delay": switching * (delay + slew / 1.2) / delay, "transition": transition}


def fit_scale(predicted, measured) -> float:
    """Geometric mean of measured over predicted spread, each Monte Carlo set weighted alike."""
    predicted, measured = np.asarray(predicted, dtype=float), np.asarray(measured, dtype=float)
    if predicted.size == 0 or predicted.shape != measured.shape:
        raise SigmaError("no Monte Carlo set to fit, or predicted and measured spreads differ in number")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(measured)) and np.all(predicted > 0)
            and np.all(measured > 0)):
        raise SigmaError("spreads must be finite and positive")
    return float(np.exp(np.mean(np.log(measured / predicted))))


# MODEL OF A PROFILE

SET_COLUMNS = ["set", "role", "condition", "process", "edge_key", "figure", "samples", "spread", "ratio",
               "predictor"]


MODEL_COLUMNS = ["edge_key", "figure", "scale", "floor"]


class SigmaModels:
    """Per arc edge and figure, s = max(scale x, floor): the scale is measured over predicted spread, and
    the floor the least spread the edge showed at any training set.

    The floor holds the mismatch that does not scale with gm/ID (factuo, w and l), and the spread of an
    output that follows its input, which the stage model puts near zero."""

    def __init__(self, scales: dict, floors: dict):
        if set(scales) != set(floors):
            raise SigmaError("sigma models need a scale and a floor for every arc edge and figure")
        self.scales = scales
        self.floors = floors

    def spread(self, edge_key: str, figure: str, predictor: float) -> float:
        if (edge_key, figure) not in self.scales:
            raise SigmaError(f"no sigma model for {edge_key} {figure}")
        return max(self.scales[(edge_key, figure)] * predictor, self.floors[(edge_key, figure)])

    def ratio(self, edge_key: str, figure: str, predictor: float) -> float:
        return sigma_over_mean(self.spread(edge_key, figure, predictor))

    def save(self, path: Path) -> None:
        rows = [{"edge_key": key, "figure": figure, "scale": f"{scale:.6e}",
                 "floor": f"{self.floors[(key, figure)]:.6e}"} for (key, figure), scale in sorted(self.scales.items())]
        pd.DataFrame(rows, columns=MODEL_COLUMNS).to_csv(path, index=False)

    @classmethod
    def load(cls, path: Path) -> "SigmaModels":
        if not path.exists():
            raise SigmaError(f"{path}: missing, run 'make models'")
        frame = pd.read_csv(path)
        if list(frame.columns) != MODEL_COLUMNS or frame.empty:
            raise SigmaError(f"{path}: not a sigma model file")
        scales, floors = {}, {}
        for row in frame.to_dict("records"):
            for name, store in (("scale", scales), ("floor", floors)):
                value = float(row[name])
                if not (math.isfinite(value) and value > 0):
                    raise SigmaError(f"{path}: {name} {row[name]} of {row['edge_key']} is not positive")
                store[(row["edge_key"], row["figure"])] = value
        return cls(scales, floors)


def reference_predictors(flow, devices: DeviceTable, coefficients: dict, speeds: dict, condition, process: str,
                         edges: list[ArcEdge]) -> dict:
    """VT0 spreads of every arc edge at the reference point of one condition and process point, with the
    nominal delay from the global model, which no corner correction enters."""
    from egret.cells.montecarlo import reference_point
    from egret.model.regress import EdgeModel, model_path

    tau = speeds[(condition.name, process)]
    slew, load = reference_point(flow, tau)
    out = {}
    for edge in edges:
        model = EdgeModel.load(model_path(flow.build, condition.name, edge.key))
        delay = float(model.predict(devices, process, edge, [slew], [load], figures=("delay",))["delay"][0])
        out[edge.key] = predictors(devices, coefficients, condition.name, process, edge, condition.vdd, slew, load,
                                   delay)
    return out


def build_sigma(flow) -> Path:
    from egret.cells.montecarlo import read_sets
    from egret.cells.speeds import load_speeds
    from egret.cells.train import edges_of
    from egret.devices.sweep import load_fits

    path = flow.build / "cells" / "mc.csv"
    if not path.exists():
        raise SigmaError(f"{path}: missing, run 'make mc-runs'")
    samples = pd.read_csv(path)
    samples["edge_key"] = samples.cell + "/" + samples.arc + "/" + samples.edge
    devices = DeviceTable(load_fits(flow.build / "devices" / "ekv.csv"))
    coefficients = pelgrom_coefficients(flow.kit.models / MISMATCH_FILE)
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    edges = {edge.key: edge for edge in edges_of(flow)}
    rows = []
    for item in read_sets(flow):
        mine = samples[samples["set"] == item.number]
        if mine.empty:
            raise SigmaError(f"{path}: no sample of Monte Carlo {item.name}")
        keys = sorted(set(mine.edge_key))
        unknown = [key for key in keys if key not in edges]
        if unknown:
            raise SigmaError(f"{path}: {item.name} holds unknown arc edges {', '.join(unknown)}")
        spreads = reference_predictors(flow, devices, coefficients, speeds, item.condition, item.process,
                                       [edges[key] for key in keys])
        for key in keys:
            group = mine[mine.edge_key == key]
            if len(group) != item.samples:
                raise SigmaError(f"{path}: {item.name} {key} has {len(group)} samples, {item.samples} planned")
            for figure in SIGMA_FIGURES:
                measured = spread(group[figure])
                rows.append({"set": item.number, "role": item.role, "condition": item.condition.name,
                             "process": item.process, "edge_key": key, "figure": figure, "samples": len(group),
                             "spread": measured, "ratio": sigma_over_mean(measured),
                             "predictor": spreads[key][figure]})
    table = pd.DataFrame(rows, columns=SET_COLUMNS)
    training = table[table.role == "training"]
    scales, floors = {}, {}
    for key in sorted(edges):
        for figure in SIGMA_FIGURES:
            mine = training[(training.edge_key == key) & (training.figure == figure)]
            if mine.empty:
                raise SigmaError(f"no training Monte Carlo set holds {key}")
            scales[(key, figure)] = fit_scale(mine.predictor, mine.spread)
            floors[(key, figure)] = float(mine.spread.min())
    out = flow.build / "models"
    out.mkdir(parents=True, exist_ok=True)
    table.to_csv(out / "sigma_sets.csv", index=False, float_format="%.6e")
    SigmaModels(scales, floors).save(out / "sigma.csv")
    print(f"sigma: {len(scales)} models from {training['set'].nunique()} training sets")
    return out / "sigma.csv"
