from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.special import lambertw

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
IC_THRESHOLD = 0.61                      # IC where VP = VS, q = 0.426
IC_GRID = np.logspace(-3, 2, 26)
FIT_LOW, FIT_HIGH = 0.27, 0.98          # normalised gm/ID at IC = 10 and about 0.02
PLATEAU_SPAN = 5                         # sweep points; PSP shows one-point gm kinks in weak inversion


class FitError(ValueError):
    pass


@dataclass
class EKVFit:
    n: float
    ut: float
    specific_current: float              # IS, A
    specific_current_square: float      # IS0 = IS / (W/L), A
    vt0: float
    ic_on: float                         # IC at VGS = VDS = VDD
    fit_points: int
    gm_id_curve: np.ndarray = field(repr=False)

    @property
    def n_ut(self) -> float:
        return self.n * self.ut


def running_median(values: np.ndarray, span: int) -> np.ndarray:
    half = span // 2
    padded = np.pad(values, half, mode="edge")
    windows = np.lib.stride_tricks.sliding_window_view(padded, span)
    return np.median(windows, axis=1)


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def normalised_gm_id(ic):
    ic = np.asarray(ic, dtype=float)
    return (np.sqrt(1.0 + 4.0 * ic) - 1.0) / (2.0 * ic)


def ic_from_pinch(v):
    """Forward IC from (VP - VS)/UT, solving 2q + ln q = v and IC = q^2 + q."""
    v = np.asarray(v, dtype=float)
    q = np.real(lambertw(2.0 * np.exp(v))) / 2.0
    return q * q + q


def pinch_for(ic: float) -> float:
    """(VP - VS)/UT at which the forward IC equals ic."""
    q = (np.sqrt(1.0 + 4.0 * ic) - 1.0) / 2.0
    return float(2.0 * q + np.log(q))


def drain_current(vg, fit: EKVFit):
    vp = (np.asarray(vg, dtype=float) - fit.vt0) / fit.n
    return fit.specific_current * ic_from_pinch(vp / fit.ut)


def fit_sweep(vgs, ids, vdd: float, temp_c: float, w: float, l: float, min_points: int = 20) -> EKVFit:
    vgs = np.asarray(vgs, dtype=float)
    ids = np.abs(np.asarray(ids, dtype=float))
    if vgs.shape != ids.shape or vgs.ndim != 1:
        raise FitError("sweep voltage and current differ in shape")
    if len(vgs) < min_points + 2:
        raise FitError(f"sweep holds {len(vgs)} points, fewer than {min_points + 2}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids))):
        raise FitError("sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise FitError("sweep voltage is not strictly increasing")
    if np.any(ids <= 0):
        raise FitError("sweep holds a zero drain current")
    ut = thermal_voltage(temp_c)

    # SLOPE FACTOR
    # d(ln ID)/dVGS keeps the central difference exact on an exponential, where gm/ID from gm lags by
    # (step/(n UT))^2/6 and biased IS by over 1 % at -40 C
    gm_id = np.gradient(np.log(ids), vgs)
    inner = slice(1, len(vgs) - 1)
    plateau = running_median(gm_id, PLATEAU_SPAN)
    peak = 1 + int(np.argmax(plateau[inner]))
    n = 1.0 / (ut * plateau[peak])

    # SPECIFIC CURRENT
    measured = gm_id * n * ut
    chosen = np.zeros(len(vgs), dtype=bool)
    chosen[peak:len(vgs) - 1] = True
    chosen &= (measured > FIT_LOW) & (measured < FIT_HIGH)
    if chosen.sum() < min_points:
        raise FitError(f"only {int(chosen.sum())} sweep points in moderate inversion, fewer than {min_points}")
    log_measured = np.log(measured[chosen])
    currents = ids[chosen]

    def misfit(log_is):
        return float(np.sum((log_measured - np.log(normalised_gm_id(currents / np.exp(log_is)))) ** 2))

    centre = np.log(np.median(currents))
    best = minimize_scalar(misfit, bounds=(centre - 20.0, centre + 20.0), method="bounded",
                           options={"xatol": 1e-9})
    if not best.success:
        raise FitError(f"IS fit did not converge: {best.message}")
    specific = float(np.exp(best.x))

    # THRESHOLD AND CURVE
    ic = ids / specific
    rising = np.maximum.accumulate(ic)
    if not (rising[0] < IC_THRESHOLD < rising[-1]):
        raise FitError(f"sweep IC spans {ic[0]:.3g} to {ic[-1]:.3g}, which misses {IC_THRESHOLD}")
    vt0 = float(np.interp(np.log(IC_THRESHOLD), np.log(rising), vgs))
    if vdd > vgs[-1] or vdd < vgs[0]:
        raise FitError(f"VDD {vdd} lies outside the sweep")
    ic_on = float(np.exp(np.interp(vdd, vgs, np.log(ic))))
    log_ic = np.log(rising[inner])
    curve = np.interp(np.log(IC_GRID), log_ic, gm_id[inner], left=np.nan, right=np.nan)
    return EKVFit(n=float(n), ut=ut, specific_current=specific,
                  specific_current_square=specific / (w / l), vt0=vt0, ic_on=ic_on,
                  fit_points=int(chosen.sum()), gm_id_curve=curve)


def swing_slope_factor(vgs, ids, temp_c: float, low: int, high: int) -> float:
    """n from the subthreshold swing between two sweep points, n = S / (UT ln 10)."""
    decades = np.log10(abs(ids[high]) / abs(ids[low]))
    swing = (vgs[high] - vgs[low]) / decades
    return swing / (thermal_voltage(temp_c) * np.log(10.0))
