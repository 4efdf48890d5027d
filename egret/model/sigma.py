import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.optimize import least_squares
from scipy.special import lambertw

from egret.cells.drive import stage_edge
from egret.cells.edges import ArcEdge, geometry_name
from egret.model import features as feat
from egret.model.features import Device, DeviceTable, device_table

MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
PELGROM = re.compile(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_delvto_mm\s*=\s*(\S+)\s*$")
SIGMA_FIGURES = ("delay", "transition")
# The slew's sigma is modelled and judged but not written, because where an output follows a slow input its
# spread comes from a gain that the VT0 model does not move
WRITTEN_FIGURES = ("delay",)
VT_STEP = 1e-3                           # V, central difference of the edge model in VT0
SCALE_LIMIT = 20.0                       # a scale lies within a factor of 20 of one
SKEW_FLOOR = 1e-9                        # spread of ln below which samples count as equal, far above rounding
BOOTSTRAP = 2000                         # resamples of the Monte Carlo sigma's interval
BOOTSTRAP_SEED = 9521
INTERVAL = 0.95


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


def bootstrap_sigma(values) -> tuple[float, float, float]:
    """Sample standard deviation of values and its percentile bootstrap interval, from a fixed seed."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SigmaError(f"{values.size} samples, or one not finite: a sigma needs two finite samples")
    draws = np.random.default_rng(BOOTSTRAP_SEED).integers(0, values.size, size=(BOOTSTRAP, values.size))
    resampled = np.std(values[draws], axis=1, ddof=1)
    low, high = np.quantile(resampled, [(1 - INTERVAL) / 2, (1 + INTERVAL) / 2])
    return float(np.std(values, ddof=1)), float(low), float(high)


def past_interval(predicted: float, low: float, high: float) -> float:
    """Error of predicted against the nearest end of the interval [low, high], zero inside it, in %."""
    if not (0 < low <= high and math.isfinite(high) and math.isfinite(predicted)):
        raise SigmaError(f"interval {low} to {high} or prediction {predicted} is not a positive range and a number")
    if predicted < low:
        return 100 * (predicted / low - 1)
    if predicted > high:
        return 100 * (predicted / high - 1)
    return 0.0


def sigma_over_mean(s: float) -> float:
    return math.sqrt(math.expm1(s * s))


def forward_ic(device: Device, gate: float) -> float:
    charge = float(np.real(lambertw(2 * math.exp(min((gate - device.vt0) / device.n_ut, feat.DRIVE_MAX))))) / 2
    return charge * charge + charge


def shifted(device: Device, delta: float, vdd: float) -> Device:
    """The device with VT0 raised by delta, its measured IC at VDD and its current at VDD/2 scaled as the EKV
    law moves them."""
    moved = dataclasses.replace(device, vt0=device.vt0 + delta)
    share = forward_ic(moved, vdd) / forward_ic(device, vdd)
    return dataclasses.replace(moved, ic_on=device.ic_on * share, id_half=device.id_half * share)


def stages_of(edge: ArcEdge) -> list:
    return list(edge.inner) + [edge]


ROLES = ("on", "off")


def chain_with(devices: DeviceTable, condition: str, process: str, edge: ArcEdge, vdd: float,
               moved: tuple[int, str] | None = None, delta: float = 0.0) -> feat.Chain:
    """The arc edge's stage chain, with the on or off device of one stage shifted by delta in VT0."""
    ramps = []
    for number, stage in enumerate(stages_of(edge)):
        on = devices.get(condition, process, geometry_name(stage.on_device))
        off = devices.get(condition, process, geometry_name(stage.off_device))
        if moved == (number, "on"):
            on = shifted(on, delta, vdd)
        elif moved == (number, "off"):
            off = shifted(off, delta, vdd)
        shape = devices.drive(condition, process).edge(stage_edge(stage.on_device))
        ramps.append(feat.ramp_between(on, off, stage, vdd, f"{condition}/{process}/{edge.key} stage {number}", shape))
    stages = stages_of(edge)
    return feat.Chain(tuple((ramp, stage.c_load) for ramp, stage in zip(ramps[:-1], stages[:-1])), ramps[-1])


def device_sigma(coefficients: dict, stage, role: str) -> float:
    """Pelgrom sigma of the VT0 of a stage's on or off network, every finger and stacked device drawn alone."""
    if role == "on":
        (kind, width, length), count = stage.on_device, stage.fingers * stage.stack
    else:
        (kind, width, length), count = stage.off_device, stage.off_fingers * stage.off_stack
    return sigma_vt(coefficients[kind], width, length, count)


def moved_figures(model, devices: DeviceTable, process: str, edge: ArcEdge, slew, load, corner: str | None,
                  moved: tuple[int, str], delta: float) -> dict:
    """Delay and slew of the edge model with one stage's on or off device shifted in VT0.

    Devices are shifted stage by stage, not by geometry, because two stages may share a geometry and each
    draws its own mismatch."""
    condition, vdd, last = model.condition, model.vdd, len(edge.inner)
    on = devices.get(condition, process, geometry_name(edge.on_device))
    off = devices.get(condition, process, geometry_name(edge.off_device))
    first = devices.get(condition, process, geometry_name(edge.inner[0].on_device)) if edge.inner else None
    if moved == (last, "on"):
        on = shifted(on, delta, vdd)
    elif moved == (last, "off"):
        off = shifted(off, delta, vdd)
    elif edge.inner and moved == (0, "on"):
        first = shifted(first, delta, vdd)
    X = feat.features_of(on, off, first, edge, slew, load)
    chain = chain_with(devices, condition, process, edge, vdd, moved, delta)
    means, estimates = model.targets_of(X, chain, process, slew, load, SIGMA_FIGURES, corner)
    return model.figures_of(means, estimates, slew)


PARTS = ("output", "inner")


def model_spreads(model, devices: DeviceTable, coefficients: dict, process: str, edge: ArcEdge, slew, load,
                  corner: str | None = None) -> dict:
    """Spread of ln(delay) and ln(slew) at every (slew, load) that the VT0 mismatch of every stage's on and
    off network gives through the edge model, each network its own draw, so the parts add in quadrature.
    The output stage's part and that of the internal stages are kept apart, as each takes its own scale.

    The model's inputs are the EKV quantities of the devices and its estimate is the EKV stage model, so a
    shift of VT0 moves both. At a fast input into a large load this is gm/ID times sigma(VT0) of the on
    network, and at a slow input the off network moves the switching point as well."""
    slew, load = np.broadcast_arrays(np.asarray(slew, dtype=float), np.asarray(load, dtype=float))
    shape = slew.shape
    slew, load = slew.ravel(), load.ravel()
    total = {(figure, part): np.zeros(slew.size) for figure in SIGMA_FIGURES for part in PARTS}
    last = len(edge.inner)
    for number, stage in enumerate(stages_of(edge)):
        part = "output" if number == last else "inner"
        for role in ROLES:
            sigma = device_sigma(coefficients, stage, role)
            high = moved_figures(model, devices, process, edge, slew, load, corner, (number, role), VT_STEP / 2)
            low = moved_figures(model, devices, process, edge, slew, load, corner, (number, role), -VT_STEP / 2)
            for figure in SIGMA_FIGURES:
                if not (np.all(high[figure] > 0) and np.all(low[figure] > 0)):
                    raise SigmaError(f"{edge.key}: the edge model gives a {figure} that is not positive")
                total[(figure, part)] += (np.log(high[figure] / low[figure]) / VT_STEP * sigma) ** 2
    kept = PARTS if edge.inner else PARTS[:1]
    return {figure: {part: np.sqrt(total[(figure, part)]).reshape(shape) for part in kept}
            for figure in SIGMA_FIGURES}


def fit_scales(parts: dict, measured) -> dict:
    """Scale of each part, so that the parts in quadrature match the measured spreads in log over the
    training points: the geometric mean of measured over predicted for one part, least squares for two,
    each scale held within a factor of SCALE_LIMIT of one."""
    measured = np.asarray(measured, dtype=float)
    columns = {part: np.asarray(value, dtype=float) for part, value in parts.items()}
    if not columns or set(columns) - set(PARTS):
        raise SigmaError(f"parts {sorted(columns)}, each must be one of {list(PARTS)}")
    if measured.size == 0 or any(value.shape != measured.shape for value in columns.values()):
        raise SigmaError("no Monte Carlo point to fit, or predicted and measured spreads differ in number")
    values = np.concatenate([measured] + list(columns.values()))
    if not (np.all(np.isfinite(values)) and np.all(measured > 0)):
        raise SigmaError("spreads must be finite and the measured ones positive")
    limit = math.log(SCALE_LIMIT)
    if len(columns) == 1:
        (part, predicted), = columns.items()
        if not np.all(predicted > 0):
            raise SigmaError("a predicted spread is not positive")
        return {part: float(np.exp(np.clip(np.mean(np.log(measured / predicted)), -limit, limit)))}
    names = list(columns)
    stack = np.array([columns[name] for name in names])

    def misfit(logs):
        return 0.5 * np.log(np.sum((np.exp(logs)[:, None] * stack) ** 2, axis=0)) - np.log(measured)

    best = least_squares(misfit, np.zeros(len(names)), bounds=(-limit, limit), method="trf")
    if not best.success or not np.all(np.isfinite(best.x)):
        raise SigmaError(f"the scales did not converge: {best.message}")
    return {name: float(math.exp(value)) for name, value in zip(names, best.x)}


def skewness(values) -> float:
    """Sample skewness of ln(values), bias-corrected."""
    values = np.asarray(values, dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise SigmaError("a sample is not finite and positive, so its logarithm has no skewness")
    logs = np.log(values)
    count = logs.size
    if count < 3:
        raise SigmaError(f"{count} samples, a skewness needs three")
    centred = logs - logs.mean()
    moment2, moment3 = np.mean(centred ** 2), np.mean(centred ** 3)
    if not moment2 > SKEW_FLOOR ** 2:
        raise SigmaError("samples without spread have no skewness")
    return float(math.sqrt(count * (count - 1)) / (count - 2) * moment3 / moment2 ** 1.5)


def skew_standard_error(count: int) -> float:
    """Standard error of the sample skewness of count normal draws."""
    if count < 3:
        raise SigmaError(f"{count} samples, a skewness needs three")
    return math.sqrt(6.0 * count * (count - 1) / ((count - 2) * (count + 1) * (count + 3)))


# MODEL OF A PROFILE

MODEL_COLUMNS = ["process", "condition", "edge_key", "figure", "part", "scale"]
SET_COLUMNS = ["set", "role", "condition", "process", "corner", "edge_key", "kind", "slew", "load", "coordinate", "figure",
               "samples", "spread", "ratio", "sigma", "sigma_low", "sigma_high", "predictor_output", "predictor_inner",
               "mean", "nominal", "mean_shift", "skew"]


def condition_of(name: str) -> tuple[float, float]:
    """VDD and temperature of a condition name such as 0p40V_m40C."""
    match = re.fullmatch(r"([0-9]+)p([0-9]+)V_(m?)([0-9]+)C", name)
    if not match:
        raise SigmaError(f"'{name}' is not a condition name")
    vdd = float(f"{match.group(1)}.{match.group(2)}")
    return vdd, -float(match.group(4)) if match.group(3) else float(match.group(4))


def table_coordinate(load):
    """Place of a point in the table for a shape, ln(load/1 fF). The training points run from a fast input into
    the largest load to a slow input into the smallest, so the load orders them."""
    return np.log(np.asarray(load, dtype=float) / 1e-15)


def table_parts(row: dict) -> dict:
    parts = {"output": float(row["predictor_output"])}
    inner = row.get("predictor_inner")
    if inner is not None and not (isinstance(inner, float) and math.isnan(inner)) and str(inner) != "":
        parts["inner"] = float(inner)
    return parts


SHAPE_COLUMNS = ["process", "condition", "edge_key", "figure", "coordinate", "log_residual"]


def shape_path(path: Path) -> Path:
    return path.with_name(path.stem + "_shape.csv")


class SigmaModels:
    """Per training point (process and condition), arc edge and figure, s at every index point is the parts
    of the predictor in quadrature, each times its scale, times the shape of the training points' log residuals
    along ln(load), interpolated between them and held beyond the outer ones. A corner has sigma only where a
    training set ran at its own process and condition."""

    def __init__(self, scales: dict, shapes: dict | None = None):
        self.scales = scales
        self.shapes = shapes or {}
        self.points = sorted({(process, condition) for process, condition, _, _, _ in scales})

    def trained(self, process: str, condition: str) -> bool:
        condition_of(condition)
        return (process, condition) in self.points

    def spread(self, process: str, condition: str, edge_key: str, figure: str, parts: dict, coordinate=None):
        if not self.trained(process, condition):
            raise SigmaError(f"no sigma trained at {process} {condition}")
        total = 0.0
        for part, predictor in parts.items():
            key = (process, condition, edge_key, figure, part)
            if key not in self.scales:
                raise SigmaError(f"no sigma model for {edge_key} {figure} ({part}) at {process} {condition}")
            total = total + (self.scales[key] * np.asarray(predictor, dtype=float)) ** 2
        spread = np.sqrt(total)
        shape = self.shapes.get((process, condition, edge_key, figure))
        if shape is not None:
            if coordinate is None:
                raise SigmaError(f"{edge_key} {figure} at {process} {condition} has a shape and needs the point's "
                                 f"place in the table")
            spread = spread * np.exp(np.interp(np.asarray(coordinate, dtype=float), *shape))
        return spread

    def ratio(self, process: str, condition: str, edge_key: str, figure: str, parts: dict, coordinate=None):
        spread = self.spread(process, condition, edge_key, figure, parts, coordinate)
        return np.sqrt(np.expm1(spread * spread))

    def save(self, path: Path) -> None:
        rows = [{"process": process, "condition": condition, "edge_key": key, "figure": figure, "part": part,
                 "scale": f"{scale:.6e}"}
                for (process, condition, key, figure, part), scale in sorted(self.scales.items())]
        pd.DataFrame(rows, columns=MODEL_COLUMNS).to_csv(path, index=False)
        knots = [{"process": process, "condition": condition, "edge_key": key, "figure": figure,
                  "coordinate": f"{coordinate:.6e}", "log_residual": f"{residual:.6e}"}
                 for (process, condition, key, figure), (coordinates, residuals) in sorted(self.shapes.items())
                 for coordinate, residual in zip(coordinates, residuals)]
        pd.DataFrame(knots, columns=SHAPE_COLUMNS).to_csv(shape_path(path), index=False)

    @classmethod
    def load(cls, path: Path) -> "SigmaModels":
        for needed in (path, shape_path(path)):
            if not needed.exists():
                raise SigmaError(f"{needed}: missing, run 'make models'")
        frame = pd.read_csv(path, dtype={"process": str, "condition": str})
        if list(frame.columns) != MODEL_COLUMNS or frame.empty:
            raise SigmaError(f"{path}: not a sigma model file")
        scales = {}
        for row in frame.to_dict("records"):
            try:
                value = float(row["scale"])
            except ValueError:
                raise SigmaError(f"{path}: scale '{row['scale']}' of {row['edge_key']} is not a number") from None
            if not (math.isfinite(value) and value > 0):
                raise SigmaError(f"{path}: scale {row['scale']} of {row['edge_key']} is not positive")
            if row["figure"] not in SIGMA_FIGURES:
                raise SigmaError(f"{path}: unknown figure '{row['figure']}' of {row['edge_key']}")
            if row["part"] not in PARTS:
                raise SigmaError(f"{path}: unknown part '{row['part']}' of {row['edge_key']}")
            condition_of(row["condition"])
            scales[(row["process"], row["condition"], row["edge_key"], row["figure"], row["part"])] = value
        knots = pd.read_csv(shape_path(path), dtype={"process": str, "condition": str})
        if list(knots.columns) != SHAPE_COLUMNS:
            raise SigmaError(f"{shape_path(path)}: not a sigma shape file")
        shapes = {}
        for key, group in knots.groupby(["process", "condition", "edge_key", "figure"], sort=True):
            try:
                values = group[["coordinate", "log_residual"]].to_numpy(dtype=float)
            except ValueError:
                raise SigmaError(f"{shape_path(path)}: a value of the shape of {key[2]} {key[3]} is not a number") from None
            if len(values) < 2 or not np.all(np.isfinite(values)) or not np.all(np.diff(values[:, 0]) > 0):
                raise SigmaError(f"{shape_path(path)}: the shape of {key[2]} {key[3]} needs two or more finite "
                                 f"points in rising order")
            if not any(scale_key[:4] == key for scale_key in scales):
                raise SigmaError(f"{shape_path(path)}: a shape for {key[2]} {key[3]} without a scale")
            shapes[key] = (tuple(values[:, 0]), tuple(values[:, 1]))
        return cls(scales, shapes)


def set_table(flow, samples: pd.DataFrame, nominal: pd.DataFrame, sets: list, edges: dict, devices: DeviceTable,
              coefficients: dict) -> pd.DataFrame:
    """Measured spread, mean and skewness of every set, arc edge and point, with the model's predictor there."""
    from egret.model.regress import EdgeModel, model_path

    # A training set at a written corner's process and condition takes that corner's correction, as the
    # library written there does, so that the scale is fitted on the predictor the tables use.
    written = {(corner.process, corner.condition.name): corner.name for corner in flow.corners}
    rows = []
    for item in sets:
        mine = samples[samples["set"] == item.number]
        if mine.empty:
            raise SigmaError(f"no sample of Monte Carlo {item.name}")
        corner = item.corner or written.get((item.process, item.condition.name))
        for key, pairs in mine.groupby("edge_key", sort=True):
            if key not in edges:
                raise SigmaError(f"Monte Carlo {item.name} holds an unknown arc edge {key}")
            groups = list(pairs.groupby("kind", sort=True))
            points = [(float(group.slew.iloc[0]), float(group.load.iloc[0])) for _, group in groups]

            # one model evaluation over every point of the arc edge
            model = EdgeModel.load(model_path(flow.build, item.condition.name, key))
            predictor = model_spreads(model, devices, coefficients, item.process, edges[key],
                                      [slew for slew, _ in points], [load for _, load in points], corner)
            for place, (kind, group) in enumerate(groups):
                if len(group) != item.samples:
                    raise SigmaError(f"Monte Carlo {item.name}: {key} at the {kind} point has {len(group)} samples, "
                                     f"{item.samples} planned")
                slew, load = points[place]
                base = nominal[(nominal["set"] == item.number) & (nominal.edge_key == key) & (nominal.kind == kind)]
                if item.role == "heldout" and len(base) != 1:
                    raise SigmaError(f"Monte Carlo {item.name}: {len(base)} nominal runs of {key} at the {kind} "
                                     f"point")
                for figure in SIGMA_FIGURES:
                    measured = spread(group[figure])
                    sigma, low, high = bootstrap_sigma(group[figure])
                    mean = float(group[figure].mean())
                    value = float(base[figure].iloc[0]) if len(base) else math.nan
                    rows.append({"set": item.number, "role": item.role, "condition": item.condition.name,
                                 "process": item.process, "corner": corner or "", "edge_key": key, "kind": kind,
                                 "slew": slew, "load": load, "figure": figure, "samples": len(group),
                                 "coordinate": float(table_coordinate(load)),
                                 "spread": measured, "ratio": sigma_over_mean(measured),
                                 "sigma": sigma, "sigma_low": low, "sigma_high": high,
                                 "predictor_output": float(predictor[figure]["output"][place]),
                                 "predictor_inner": (float(predictor[figure]["inner"][place]) if edges[key].inner
                                                     else math.nan),
                                 "mean": mean, "nominal": value,
                                 "mean_shift": mean / value - 1 if len(base) else math.nan,
                                 "skew": skewness(group[figure])})
    return pd.DataFrame(rows, columns=SET_COLUMNS)


def at_bound(scale: float) -> bool:
    """A scale the fit held at its bound, which the part it scales barely constrains."""
    return abs(abs(math.log(scale)) - math.log(SCALE_LIMIT)) < 1e-6


def fit_models(table: pd.DataFrame, edges: list[str], kinds: dict) -> SigmaModels:
    """Scales of every training point; kinds names the kinds of point each training set number holds."""
    training = table[table.role == "training"]
    if training.empty:
        raise SigmaError("no training Monte Carlo set")
    scales, shapes = {}, {}
    for (process, condition), mine in training.groupby(["process", "condition"], sort=True):
        numbers = set(mine["set"])
        wanted = {kind for number in numbers for kind in kinds[number]}
        for key in sorted(edges):
            for figure in SIGMA_FIGURES:
                rows = mine[(mine.edge_key == key) & (mine.figure == figure)]
                if set(rows.kind) != wanted:
                    raise SigmaError(f"training at {process} {condition}: {key} {figure} holds the kinds "
                                     f"{sorted(set(rows.kind))}, the sets name {sorted(wanted)}")
                parts = {"output": rows.predictor_output.to_numpy()}
                if rows.predictor_inner.notna().any():
                    parts["inner"] = rows.predictor_inner.to_numpy()
                fitted = fit_scales(parts, rows.spread.to_numpy())
                for part, scale in fitted.items():
                    scales[(process, condition, key, figure, part)] = scale
                shape = training_shape(parts, fitted, rows.spread.to_numpy(), rows.coordinate.to_numpy())
                if shape is not None:
                    shapes[(process, condition, key, figure)] = shape
    return SigmaModels(scales, shapes)


def training_shape(parts: dict, scales: dict, measured, coordinates) -> tuple | None:
    """The log residuals of the pooled scales at their own training points along ln(load), so that the model
    passes through every training point; points at one load are averaged, and training at a single load takes
    no shape."""
    pooled = np.sqrt(sum((scales[part] * np.asarray(value, dtype=float)) ** 2 for part, value in parts.items()))
    measured = np.asarray(measured, dtype=float)
    if not np.all(np.isfinite(np.asarray(coordinates, dtype=float))):
        raise SigmaError("a training point has no place in the table")
    residuals = pd.Series(np.log(measured / pooled)).groupby(np.round(np.asarray(coordinates, dtype=float), 9)).mean()
    if len(residuals) < 2:
        return None
    return tuple(float(value) for value in residuals.index), tuple(float(value) for value in residuals.to_numpy())


def build_sigma(flow) -> Path:
    from egret.cells.montecarlo import read_sets
    from egret.cells.train import edges_of

    path, nominal_path = flow.build / "cells" / "mc.csv", flow.build / "cells" / "mc_nominal.csv"
    for needed in (path, nominal_path):
        if not needed.exists():
            raise SigmaError(f"{needed}: missing, run 'make mc-runs'")
    samples = pd.read_csv(path)
    samples["edge_key"] = samples.cell + "/" + samples.arc + "/" + samples.edge
    nominal = pd.read_csv(nominal_path)
    nominal["edge_key"] = (nominal.cell + "/" + nominal.arc + "/" + nominal.edge) if len(nominal) else []
    devices = device_table(flow.build)
    coefficients = pelgrom_coefficients(flow.kit.models / MISMATCH_FILE)
    edges = {edge.key: edge for edge in edges_of(flow)}
    sets = read_sets(flow)
    table = set_table(flow, samples, nominal, sets, edges, devices, coefficients)
    models = fit_models(table, list(edges), {item.number: item.kinds for item in sets})
    out = flow.build / "models"
    out.mkdir(parents=True, exist_ok=True)
    table.to_csv(out / "sigma_sets.csv", index=False, float_format="%.6e")
    models.save(out / "sigma.csv")
    bound = sum(at_bound(scale) for scale in models.scales.values())
    print(f"sigma: {len(models.scales)} scales from {len([item for item in sets if item.role == 'training'])} "
          f"training sets, {bound} held at the bound of {SCALE_LIMIT:g}, {len(models.shapes)} shapes along the load")
    return out / "sigma.csv"


# HELD-OUT PAIRS

def sigma_corners(corners: list, models: SigmaModels, sets: list) -> set[str]:
    """Corners whose libraries carry sigma: trained at their own process and condition, and judged by a
    held-out set of their own."""
    judged = {item.corner for item in sets if item.role == "heldout"}
    return {corner.name for corner in corners
            if corner.name in judged and models.trained(corner.process, corner.condition.name)}


def heldout_errors(table: pd.DataFrame, models: SigmaModels, sets: list) -> pd.DataFrame:
    """The sigma that the model gives at every held-out pair, its sigma/mu times the corner's nominal run there,
    against the sample standard deviation of the pair's own samples. The error judged is the least that the
    bootstrap interval of the Monte Carlo sigma allows, so that the held-out sampling is left out."""
    rows = []
    for item in sets:
        if item.role != "heldout":
            continue
        mine = table[table["set"] == item.number]
        if mine.empty:
            raise SigmaError(f"held-out Monte Carlo {item.name} ({item.corner}) has no measured spread")
        for row in mine.to_dict("records"):
            if int(row["samples"]) != item.samples:
                raise SigmaError(f"{item.name}: {row['edge_key']} has {row['samples']} samples, {item.samples} "
                                 f"planned")
            predicted = float(models.ratio(item.process, item.condition.name, row["edge_key"], row["figure"],
                                           table_parts(row), float(row["coordinate"])))
            measured = float(row["ratio"])
            nominal, sigma = float(row["nominal"]), float(row["sigma"])
            if not (math.isfinite(measured) and measured > 0 and math.isfinite(predicted)
                    and math.isfinite(nominal) and nominal > 0 and math.isfinite(sigma) and sigma > 0):
                raise SigmaError(f"{item.name}: {row['edge_key']} at the {row['kind']} point has sigma/mu {measured} "
                                 f"measured and {predicted} predicted, sigma {sigma} and nominal {nominal}")
            predicted_sigma = predicted * nominal
            judged = past_interval(predicted_sigma, float(row["sigma_low"]), float(row["sigma_high"]))
            rows.append({**row, "measured": measured, "predicted": predicted, "predicted_sigma": predicted_sigma,
                         "error_pct": 100 * (predicted_sigma / sigma - 1), "judged_pct": judged,
                         "bound_pct": item.bound_pct, "passed": bool(abs(judged) <= item.bound_pct),
                         "written": row["figure"] in WRITTEN_FIGURES})
    return pd.DataFrame(rows)


def sigma_misses(corner: str, errors: pd.DataFrame, points: dict) -> list[dict]:
    """excluded.csv rows of the held-out pairs that missed at a corner, one an arc edge and point, its worst
    figure named."""
    if errors.empty:
        return []
    mine = errors[(errors.corner == corner) & ~errors.passed.astype(bool) & errors.written.astype(bool)]
    rows = []
    for (key, kind), group in mine.groupby(["edge_key", "kind"], sort=True):
        worst = group.loc[group.judged_pct.abs().idxmax()]
        cell, arc, edge = key.split("/")
        point = points[kind]
        rows.append({"corner": corner, "cell": cell, "arc": arc, "edge": edge, "scope": "sigma",
                     "figure": f"{worst.figure} sigma at the {kind} point ({point.slew_tau:g} tau, "
                               f"{point.load_ff:g} fF)",
                     "worst_pct": round(float(worst.judged_pct), 2), "worst_ps": "", "kind": kind,
                     "ratio": abs(float(worst.judged_pct)) / float(worst.bound_pct)})
    return rows
