import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize
from scipy.special import lambertw

from egret.cells.drive import Drive, Edge, load_drives, stage_edge
from egret.cells.edges import ArcEdge, geometry_name
from egret.model import portable

FEATURES = ["on_log_ic", "on_n_ut", "on_vt0", "on_log_is", "on_log_id_half",
            "off_log_ic", "off_n_ut", "off_vt0", "off_log_is", "off_log_id_half", "log_slew_over_rc",
            "log_first_slew_over_rc", "log_load"]
DEVICE_FEATURES = 5
FIGURES = ("delay", "transition", "energy")
KNEE_MAX = 12.0
DRIVE_MAX = 600.0
RAMP_STEPS = 1000
SLEW_FIT_EVALUATIONS = 2000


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
    """EKV fits of every device, and the input edges that drive the stages, by condition and process point."""

    def __init__(self, frame, drives: dict):
        self.devices = {}
        for row in frame.to_dict("records"):
            self.devices[(row["condition"], row["point"], row["geometry"])] = Device(
                float(row["ic_on"]), float(row["n_ut"]), float(row["vt0"]), float(row["is"]),
                float(row["id_half"]))
        self.drives = drives

    def drive(self, condition: str, point: str) -> Drive:
        try:
            return self.drives[(condition, point)]
        except KeyError:
            raise FeatureError(f"no input edge for {condition}/{point}") from None

    def get(self, condition: str, point: str, geometry: str) -> Device:
        try:
            return self.devices[(condition, point, geometry)]
        except KeyError:
            raise FeatureError(f"no EKV fit for {condition}/{point}/{geometry}") from None


def device_table(build) -> DeviceTable:
    from egret.devices.sweep import load_fits

    return DeviceTable(load_fits(build / "devices" / "ekv.csv"), load_drives(build / "cells" / "drives.csv"))


def device_features(device: Device) -> list[float]:
    return [math.log(device.ic_on), device.n_ut, device.vt0, math.log(device.specific_current),
            math.log(device.id_half)]


def features(table: DeviceTable, condition: str, point: str, edge: ArcEdge, slew, load) -> np.ndarray:
    on = table.get(condition, point, geometry_name(edge.on_device))
    off = table.get(condition, point, geometry_name(edge.off_device))
    first = table.get(condition, point, geometry_name(edge.inner[0].on_device)) if edge.inner else None
    return features_of(on, off, first, edge, slew, load)


def features_of(on: Device, off: Device, first: Device | None, edge: ArcEdge, slew, load) -> np.ndarray:
    """Feature rows from the output stage's on and off devices and the first internal stage's on device."""
    slew = np.atleast_1d(np.asarray(slew, dtype=float))
    load = np.atleast_1d(np.asarray(load, dtype=float))
    fixed = device_features(on) + device_features(off)
    rows = np.empty((len(slew), len(FEATURES)))
    rows[:, :2 * DEVICE_FEATURES] = fixed

    # Input slew over the RC time of the output and of the first stage the input drives, so a
    # slow process point and a fast one meet at equal ratios. VDD is constant within a condition
    # and is left out.
    rows[:, -3] = (portable.log(slew) + math.log(drive_current(on, edge.fingers, edge.stack))
                   - portable.log(load + edge.c_int))
    if edge.inner:
        stage = edge.inner[0]
        rows[:, -2] = (portable.log(slew) + math.log(drive_current(first, stage.fingers, stage.stack))
                       - math.log(stage.c_load))
    else:
        # A single-stage arc's first stage is its output stage. A copy of the output feature would
        # leave the two length scales free along a ridge of equal likelihood, where the optimiser
        # stops anywhere, so the feature is held constant instead.
        rows[:, -2] = 0.0
    rows[:, -1] = portable.log(load)
    return rows


def drive_current(device: Device, fingers: int, stack: int) -> float:
    """Current of a stage's network at VDD, its fingers in parallel and its devices in series."""
    return device.specific_current * device.ic_on * fingers / stack


def inversion_coefficient(device: Device, gate) -> np.ndarray:
    """Forward IC against gate voltage by the charge-based EKV law, source grounded."""
    drive = np.minimum((np.asarray(gate, dtype=float) - device.vt0) / device.n_ut, DRIVE_MAX)
    charge = np.real(lambertw(2 * portable.exp(drive))) / 2

    # The law has no mobility reduction, so strong inversion is capped at the IC measured at VDD
    return np.minimum(charge * charge + charge, device.ic_on)


@dataclass(frozen=True)
class Ramp:
    """Charge a stage delivers to its output while its input edge moves, per unit of the edge's duration, for each
    wave its input edge was measured with."""
    share: np.ndarray                    # share of the input edge's duration elapsed
    charges: tuple[np.ndarray, ...]      # C, integral of the net current over the share, a row a wave
    final: float                         # A, net current once the edge has ended
    edge: Edge

    @property
    def charge(self) -> np.ndarray:
        """The first wave's charge, the only one of a straight ramp."""
        return self.charges[0]

    def half(self, slew):
        return self.edge.half(slew)


@dataclass(frozen=True)
class Chain:
    """Ramps of the stages an arc edge passes, the output stage last."""
    inner: tuple[tuple[Ramp, float], ...]    # ramp and load of each internal stage, input first
    output: Ramp

    def half(self, slew):
        """Time from the start of the arc's input edge to its 50 % point, over its 20-80 time."""
        return (self.inner[0][0] if self.inner else self.output).half(slew)


def stage_ramp(table: DeviceTable, condition: str, point: str, stage, vdd: float, what: str) -> Ramp:
    on = table.get(condition, point, geometry_name(stage.on_device))
    off = table.get(condition, point, geometry_name(stage.off_device))
    edge = table.drive(condition, point).edge(stage_edge(stage.on_device))
    return ramp_between(on, off, stage, vdd, f"{condition}/{point}/{what}", edge)


def ramp_between(on: Device, off: Device, stage, vdd: float, what: str, edge: Edge) -> Ramp:
    pull = on.specific_current * stage.fingers / stage.stack
    hold = off.specific_current * stage.off_fingers / stage.off_stack
    share = np.linspace(0.0, 1.0, RAMP_STEPS + 1)
    charges = []
    for wave in edge.waves:
        level = wave.level_at(share)
        net = np.maximum(pull * inversion_coefficient(on, level * vdd)
                         - hold * inversion_coefficient(off, (1 - level) * vdd), 0.0)
        charges.append(np.concatenate([[0.0], np.cumsum((net[1:] + net[:-1]) / (2 * RAMP_STEPS))]))
    final = float(pull * inversion_coefficient(on, vdd) - hold * inversion_coefficient(off, 0.0))
    if not final > 0:
        raise FeatureError(f"{what}: the device turned on never wins")
    return Ramp(share, tuple(charges), final, edge)


def ramp_of(table: DeviceTable, condition: str, point: str, edge: ArcEdge, vdd: float) -> Ramp:
    return stage_ramp(table, condition, point, edge, vdd, edge.key)


def chain_of(table: DeviceTable, condition: str, point: str, edge: ArcEdge, vdd: float) -> Chain:
    inner = tuple((stage_ramp(table, condition, point, stage, vdd, f"{edge.key} at {stage.net}"), stage.c_load)
                  for stage in edge.inner)
    return Chain(inner, ramp_of(table, condition, point, edge, vdd))


def wave_time(share: np.ndarray, charge: np.ndarray, final: float, span: float, slew, needed):
    duration = slew * span
    during = needed / duration
    inside = np.interp(during, charge, share) * duration
    after = duration + (needed - charge[-1] * duration) / final
    return np.where(during <= charge[-1], inside, after)


def ramp_time(ramp: Ramp, c_int: float, vdd: float, slew, load, level: float = 0.5):
    """Time from the start of the input edge until the output has moved by level of its swing.

    Each wave gives a time, and between the slews of two waves the time is interpolated linearly in slew, as the
    edge itself is; outside them the nearest wave's holds."""
    slew = np.asarray(slew, dtype=float)
    needed = level * (np.asarray(load, dtype=float) + c_int) * vdd
    edge = ramp.edge
    times = [wave_time(ramp.share, charge, ramp.final, wave.span, slew, needed)
             for charge, wave in zip(ramp.charges, edge.waves)]
    if len(times) == 1:
        return times[0]
    slews = np.asarray(edge.slews)
    upper = np.clip(np.searchsorted(slews, slew), 1, len(slews) - 1)
    lower = upper - 1
    weight = np.clip((slew - slews[lower]) / (slews[upper] - slews[lower]), 0.0, 1.0)
    stacked = np.stack(np.broadcast_arrays(*times))
    first = np.take_along_axis(stacked, np.broadcast_to(lower, stacked.shape[1:])[None], axis=0)[0]
    second = np.take_along_axis(stacked, np.broadcast_to(upper, stacked.shape[1:])[None], axis=0)[0]
    return (1.0 - weight) * first + weight * second


def stage_slew(ramp: Ramp, c_load: float, vdd: float, slew, load):
    return ramp_time(ramp, c_load, vdd, slew, load, 0.8) - ramp_time(ramp, c_load, vdd, slew, load, 0.2)


def output_stage_input(chain: Chain, vdd: float, slew) -> tuple[np.ndarray, np.ndarray]:
    """Start and 20-80 time of the edge at the output stage's gate, from the start of the input edge.

    Each internal net is taken as an edge of the next stage's input shape with its own 20-80 time and
    its own 50 % point."""
    start = np.zeros(np.shape(slew))
    slew = np.asarray(slew, dtype=float)
    following = [ramp for ramp, _ in chain.inner[1:]] + [chain.output]
    for (ramp, c_load), after in zip(chain.inner, following):
        middle = ramp_time(ramp, c_load, vdd, slew, 0.0)
        slew = stage_slew(ramp, c_load, vdd, slew, 0.0)
        start = start + middle - slew * after.half(slew)
    return start, slew


# PHYSICS ESTIMATES

def delay_estimate(chain: Chain, c_int: float, vdd: float, slew, load):
    start, gate_slew = output_stage_input(chain, vdd, slew)
    return start + ramp_time(chain.output, c_int, vdd, gate_slew, load)


def ramp_slew(chain: Chain, c_int: float, vdd: float, slew, load):
    return stage_slew(chain.output, c_int, vdd, output_stage_input(chain, vdd, slew)[1], load)


def slew_estimate(a: float, b: float, p: float, chain: Chain, c_int: float, vdd: float, slew, load):
    gate_slew = output_stage_input(chain, vdd, slew)[1]
    return knee(a * stage_slew(chain.output, c_int, vdd, gate_slew, load), b * gate_slew, p)


def knee(first, second, p: float):
    """(first^p + second^p)^(1/p), computed in log space to avoid overflow at large p."""
    return portable.exp(portable.logaddexp(p * portable.log(first), p * portable.log(second)) / p)


def fit_slew_estimate(ramp_slews, slew, transition) -> tuple[float, float, float]:
    """Least squares in log space for transition = ((a ramp_slew)^p + (b slew)^p)^(1/p)."""
    ramp_slews, slew, transition = (np.asarray(values, dtype=float) for values in (ramp_slews, slew, transition))
    if len(ramp_slews) < 4 or not all(np.all(np.isfinite(values)) for values in (ramp_slews, slew, transition)):
        raise ValueError("slew estimate needs at least four points with finite ramp slew, slew and transition")
    log_ramp, log_slew, log_transition = portable.log(ramp_slews), portable.log(slew), portable.log(transition)

    def misfit(params):
        first, second = params[0] + log_ramp, params[1] + log_slew
        power = params[2]
        combined = portable.logaddexp(power * first, power * second)
        residual = combined / power - log_transition
        share = portable.exp(power * first - combined)
        gradient = 2.0 * np.array([(residual * share).sum(), (residual * (1.0 - share)).sum(),
                                   (residual * (share * first + (1.0 - share) * second - combined / power)).sum()
                                   / power])
        return (residual * residual).sum(), gradient

    best = minimize(misfit, np.array([0.0, -1.0, 2.0]), jac=True, method="TNC",
                    bounds=[(-10.0, 10.0), (-10.0, 10.0), (1.0, KNEE_MAX)], options={"maxfun": SLEW_FIT_EVALUATIONS})
    if not np.all(np.isfinite(best.x)) or not math.isfinite(best.fun):
        raise ValueError(f"slew estimate did not converge: {best.message}")
    return math.exp(best.x[0]), math.exp(best.x[1]), float(best.x[2])


def to_target(figure: str, value, estimate, slew, scale, half):
    """The fitted target; half is the input edge's time from its start to 50 % over its 20-80 time."""
    if figure == "delay":
        return portable.log((np.asarray(value) + np.asarray(slew) * half) / estimate)
    if figure == "transition":
        return portable.log(np.asarray(value) / estimate)
    return np.asarray(value) / scale


def from_target(figure: str, target, estimate, slew, scale, half):
    if figure == "delay":
        return portable.exp(target) * estimate - np.asarray(slew) * half
    if figure == "transition":
        return portable.exp(target) * estimate
    return np.asarray(target) * scale
