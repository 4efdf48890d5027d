import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from egret.cells.edges import ArcEdge
from egret.model import features as feat
from egret.model import portable
from egret.model.gp import GPModel


class CorrectionError(KeyError):
    pass


def correction_inputs(chain: feat.Chain, c_int: float, vdd: float, slew, load, tau: float) -> np.ndarray:
    """ln(slew/tau), ln load and the bend coordinate, ln of the slew at the output stage's gate over its RC time.

    The output slew leaves its RC floor where the bend coordinate is about constant, a line that runs
    diagonally in slew and load, so the third input lets the correction follow the bend along one axis."""
    slew = np.atleast_1d(np.asarray(slew, dtype=float))
    load = np.atleast_1d(np.asarray(load, dtype=float))
    gate_slew = feat.output_stage_input(chain, vdd, slew)[1]
    return np.column_stack([portable.log(slew / tau), portable.log(load),
                            portable.log(gate_slew * chain.output.final / ((load + c_int) * vdd))])


def correction_box(chain: feat.Chain, c_int: float, vdd: float, tau: float, box: dict) -> np.ndarray:
    """The training box in the correction's inputs, low row first, each input being monotonic in slew and load."""
    slews = [box["slew_min_tau"] * tau, box["slew_max_tau"] * tau]
    loads = [box["load_min_ff"] * 1e-15, box["load_max_ff"] * 1e-15]
    corners = correction_inputs(chain, c_int, vdd, [slews[0], slews[0], slews[1], slews[1]],
                                [loads[0], loads[1], loads[0], loads[1]], tau)
    return np.vstack([corners.min(axis=0), corners.max(axis=0)])


@dataclass
class Correction:
    """What one corner's own runs show the global model missed, on the global model's own target."""
    process: str
    tau: float
    models: dict = field(default_factory=dict)

    def to_dict(self) -> dict:
        return {"process": self.process, "tau": self.tau,
                "models": {figure: model.to_dict() for figure, model in self.models.items()}}

    @classmethod
    def from_dict(cls, data: dict) -> "Correction":
        return cls(data["process"], float(data["tau"]),
                   {figure: GPModel.from_dict(value) for figure, value in data["models"].items()})


@dataclass
class EdgeModel:
    condition: str
    edge: str
    vdd: float
    c_int: float
    slew_a: float
    slew_b: float
    slew_p: float
    models: dict = field(default_factory=dict)
    corrections: dict = field(default_factory=dict)          # corner name to Correction
    chains: dict = field(default_factory=dict, repr=False, compare=False)   # stage chains by process point

    def estimates(self, chain: feat.Chain, slew, load) -> dict:
        return {
            "delay": feat.delay_estimate(chain, self.c_int, self.vdd, slew, load),
            "transition": feat.slew_estimate(self.slew_a, self.slew_b, self.slew_p, chain, self.c_int, self.vdd,
                                             slew, load),
            "energy": self.c_int * self.vdd ** 2,
            "half": chain.half(slew),
        }

    def targets(self, devices: feat.DeviceTable, point: str, edge: ArcEdge, slew, load, figures=feat.FIGURES,
                corner: str | None = None) -> tuple[dict, dict]:
        """Predicted targets of the global model, with the corner's correction added when a corner is named."""
        X = feat.features(devices, self.condition, point, edge, slew, load)
        key = (id(devices), point)
        if key not in self.chains:
            self.chains[key] = (devices, feat.chain_of(devices, self.condition, point, edge, self.vdd))
        return self.targets_of(X, self.chains[key][1], point, slew, load, figures, corner)

    def targets_of(self, X, chain: feat.Chain, point: str, slew, load, figures=feat.FIGURES,
                   corner: str | None = None) -> tuple[dict, dict]:
        estimates = self.estimates(chain, slew, load)
        means = {figure: self.models[figure].predict(X) for figure in figures}
        if corner is not None:
            correction = self.correction(corner, point)
            inputs = correction_inputs(chain, self.c_int, self.vdd, slew, load, correction.tau)
            means = {figure: mean + correction.models[figure].predict(inputs) for figure, mean in means.items()}
        return means, estimates

    def predict(self, devices: feat.DeviceTable, point: str, edge: ArcEdge, slew, load,
                figures=feat.FIGURES, corner: str | None = None) -> dict:
        means, estimates = self.targets(devices, point, edge, slew, load, figures, corner)
        return self.figures_of(means, estimates, slew)

    @staticmethod
    def figures_of(means: dict, estimates: dict, slew) -> dict:
        return {figure: feat.from_target(figure, mean, estimates[figure], slew, estimates["energy"], estimates["half"])
                for figure, mean in means.items()}

    def correction(self, corner: str, point: str) -> Correction:
        if corner not in self.corrections:
            raise CorrectionError(f"{self.condition}/{self.edge}: no correction for corner {corner}")
        correction = self.corrections[corner]
        if correction.process != point:
            raise CorrectionError(f"{self.condition}/{self.edge}: the correction of {corner} is fitted at "
                                  f"{correction.process}, not {point}")
        return correction

    def to_dict(self) -> dict:
        return {"condition": self.condition, "edge": self.edge, "vdd": self.vdd, "c_int": self.c_int,
                "slew_a": self.slew_a, "slew_b": self.slew_b, "slew_p": self.slew_p,
                "models": {figure: model.to_dict() for figure, model in self.models.items()},
                "corrections": {corner: correction.to_dict() for corner, correction in self.corrections.items()}}

    @classmethod
    def from_dict(cls, data: dict) -> "EdgeModel":
        models = {figure: GPModel.from_dict(value) for figure, value in data["models"].items()}
        corrections = {corner: Correction.from_dict(value) for corner, value in data.get("corrections", {}).items()}
        return cls(data["condition"], data["edge"], data["vdd"], data["c_int"], data["slew_a"], data["slew_b"],
                   data["slew_p"], models, corrections)

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict()))

    @classmethod
    def load(cls, path: Path) -> "EdgeModel":
        if not path.exists():
            raise FileNotFoundError(f"{path}: model missing, run 'make models'")
        return cls.from_dict(json.loads(path.read_text()))


def fit_edge(rows, devices: feat.DeviceTable, edge: ArcEdge, condition: str, vdd: float, settings: dict,
             figures=feat.FIGURES) -> EdgeModel:
    rows = rows.sort_values(["process", "round", "index"]).reset_index(drop=True)
    if len(rows) < 12:
        raise ValueError(f"{condition}/{edge.key}: {len(rows)} training points")
    slew = rows.slew.to_numpy()
    load = rows["load"].to_numpy()
    X = np.vstack([feat.features(devices, condition, point, edge, s, l)
                   for point, s, l in zip(rows.process, slew, load)])
    chains = {point: feat.chain_of(devices, condition, point, edge, vdd) for point in sorted(set(rows.process))}
    delays = np.array([float(feat.delay_estimate(chains[point], edge.c_int, vdd, s, l))
                       for point, s, l in zip(rows.process, slew, load)])
    ramp_slews = np.array([float(feat.ramp_slew(chains[point], edge.c_int, vdd, s, l))
                           for point, s, l in zip(rows.process, slew, load)])
    gate_slews = np.array([float(feat.output_stage_input(chains[point], vdd, s)[1])
                           for point, s in zip(rows.process, slew)])
    slew_a, slew_b, slew_p = feat.fit_slew_estimate(ramp_slews, gate_slews, rows.transition.to_numpy())
    model = EdgeModel(condition, edge.key, vdd, edge.c_int, slew_a, slew_b, slew_p)
    estimates = {"delay": delays, "transition": feat.knee(slew_a * ramp_slews, slew_b * gate_slews, slew_p)}
    scale = edge.c_int * vdd ** 2
    half = np.array([float(chains[point].half(s)) for point, s in zip(rows.process, slew)])
    for figure in figures:
        target = feat.to_target(figure, rows[figure].to_numpy(), estimates.get(figure), slew, scale, half)
        model.models[figure] = GPModel.fit(X, target, random_state=int(settings["random_state"]),
                                           restarts=int(settings["restarts"]),
                                           min_length_scale=float(settings["min_length_scale"]),
                                           max_noise_share=float(settings["max_noise_share"]))
    return model


def fit_correction(model: EdgeModel, rows, devices: feat.DeviceTable, edge: ArcEdge, process: str,
                   settings: dict, box: dict, figures=feat.FIGURES, common: int | None = None) -> Correction:
    """Gaussian process in ln(slew/tau), ln load and the bend coordinate on the residual of the global target.

    The residual is taken on the global target and not on the figure, because delay and energy change
    sign inside the training box and a ratio of figures has no log there. Rows from index common on are
    the points a denser design adds, which hold the slew bend and serve the slew correction alone."""
    rows = rows.sort_values(["index"]).reset_index(drop=True)
    taus = sorted(set(rows.tau))
    if len(taus) != 1 or set(rows.process) != {process}:
        raise ValueError(f"{model.condition}/{edge.key}: corner rows of more than one process point or tau")
    tau = float(taus[0])
    slew, load = rows.slew.to_numpy(), rows["load"].to_numpy()
    X = feat.features(devices, model.condition, process, edge, slew, load)
    chain = feat.chain_of(devices, model.condition, process, edge, model.vdd)
    estimates = model.estimates(chain, slew, load)
    inputs = correction_inputs(chain, model.c_int, model.vdd, slew, load, tau)
    bounds = correction_box(chain, model.c_int, model.vdd, tau, box)
    correction = Correction(process, tau)
    index = rows["index"].to_numpy()
    added = np.zeros(len(rows), dtype=bool) if common is None else index >= common
    for figure in figures:
        kept = ~added if figure != "transition" else np.ones(len(rows), dtype=bool)
        if not np.all(np.isfinite(rows[figure].to_numpy()[kept])):
            raise ValueError(f"{model.condition}/{edge.key}: a corner run without {figure}")
        estimate = estimates.get(figure)
        estimate = estimate[kept] if np.ndim(estimate) else estimate
        measured = feat.to_target(figure, rows[figure].to_numpy()[kept], estimate, slew[kept], estimates["energy"],
                                  estimates["half"][kept])
        residual = measured - model.models[figure].portable_mean(X[kept])
        correction.models[figure] = GPModel.fit(inputs[kept], residual,
                                                random_state=int(settings["random_state"]),
                                                restarts=int(settings["restarts"]),
                                                min_length_scale=float(settings["min_length_scale"]),
                                                max_noise_share=float(settings["max_noise_share"]), bounds=bounds)
    return correction


def model_path(build: Path, condition: str, edge_key: str) -> Path:
    return build / "models" / condition / (edge_key.replace("/", "__") + ".json")
