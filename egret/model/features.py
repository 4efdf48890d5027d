import math
from dataclasses import dataclass

import numpy as np

from egret.cells.edges import ArcEdge, geometry_name

FEATURES = ["on_log_ic", "on_n_ut", "on_vt0", "on_log_is", "on_log_id_half",
            "off_log_ic", "off_n_ut", "off_vt0", "off_log_is", "off_log_id_half", "log_slew", "log_load"]
DEVICE_FEATURES = 5
FIGURES = ("delay", "transition", "energy")
KNEE_MAX = 12.0


class FeatureError(KeyError):
    pass


@dataclass(frozen=True)
class Device:
    ic_on: float
    n_ut: float
    vt0: float
    specific_current: float
    id_half: float                       # drain current at VGS = VDD, VDS = VDD/2


class DeviceTable:
    def __init__(self, frame):
        self.devices = {}
        for row in frame.to_dict("records"):
            self.devices[(row["condition"], row["point"], row["geometry"])] = Device(
                float(row["ic_on"]), float(row["n_ut"]), float(row["vt0"]), float(row["is"]),
                float(row["id_half"]))

    def get(self, condition: str, point: str, geometry: str) -> Device:
        try:
            return self.devices[(condition, point, geometry)]
        except KeyError:
            raise FeatureError(f"no EKV fit for {condition}/{point}/{geometry}") from None


def device_features(device: Device) -> list[float]:
    return [math.log(device.ic_on), device.n_ut, device.vt0, math.log(device.specific_current),
            math.log(device.id_half)]


def features(table: DeviceTable, condition: str, point: str, edge: ArcEdge, slew, load) -> np.ndarray:
    on = table.get(condition, point, geometry_name(edge.on_device))
    off = table.get(condition, point, geometry_name(edge.off_device))
    slew = np.atleast_1d(np.asarray(slew, dtype=float))
    load = np.atleast_1d(np.asarray(load, dtype=float))
    fixed = device_features(on) + device_features(off)
    rows = np.empty((len(slew), len(FEATURES)))
    rows[:, :2 * DEVICE_FEATURES] = fixed
    rows[:, -2] = np.log(slew)
    rows[:, -1] = np.log(load)
    return rows


def on_current(table: DeviceTable, condition: str, point: str, edge: ArcEdge) -> float:
    on = table.get(condition, point, geometry_name(edge.on_device))
    return on.specific_current * on.ic_on * edge.fingers / edge.stack


# PHYSICS ESTIMATES

def delay_estimate(current: float, c_int: float, vdd: float, slew, load):
    return 0.5 * (np.asarray(load) + c_int) * vdd / current + np.asarray(slew) / 1.2


def rc_time(current: float, c_int: float, vdd: float, load):
    return (np.asarray(load) + c_int) * vdd / current


def slew_estimate(a: float, b: float, p: float, current: float, c_int: float, vdd: float, slew, load):
    return knee(a * rc_time(current, c_int, vdd, load), b * np.asarray(slew), p)


def knee(first, second, p: float):
    """(first^p + second^p)^(1/p), computed in log space to avoid overflow at large p."""
    return np.exp(np.logaddexp(p * np.log(first), p * np.log(second)) / p)


def fit_slew_estimate(rc, slew, transition) -> tuple[float, float, float]:
    """Least squares in log space for transition = ((a rc)^p + (b slew)^p)^(1/p)."""
    from scipy.optimize import least_squares
    rc, slew, transition = (np.asarray(values, dtype=float) for values in (rc, slew, transition))
    if len(rc) < 4 or not all(np.all(np.isfinite(values)) for values in (rc, slew, transition)):
        raise ValueError("slew estimate needs at least four points with finite rc, slew and transition")

    def residual(params):
        a, b = np.exp(params[:2])
        return np.log(knee(a * rc, b * slew, params[2])) - np.log(transition)

    best = least_squares(residual, x0=[0.0, -1.0, 2.0], bounds=([-10, -10, 1.0], [10, 10, KNEE_MAX]))
    if not best.success:
        raise ValueError(f"slew estimate did not converge: {best.message}")
    a, b = np.exp(best.x[:2])
    return float(a), float(b), float(best.x[2])


def to_target(figure: str, value, estimate, slew, scale):
    if figure == "delay":
        return np.log((np.asarray(value) + np.asarray(slew) / 1.2) / estimate)
    if figure == "transition":
        return np.log(np.asarray(value) / estimate)
    return np.asarray(value) / scale


def from_target(figure: str, target, estimate, slew, scale):
    if figure == "delay":
        return np.exp(target) * estimate - np.asarray(slew) / 1.2
    if figure == "transition":
        return np.exp(target) * estimate
    return np.asarray(target) * scale
