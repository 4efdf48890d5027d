import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from egret.devices import ekv
from egret.devices.process import corner_point
from egret.devices.sweep import Geometry, read_sweep, sweep_deck
from egret.kit import open_kit
from egret.spice.run import Run, run_many

ROOT = Path(__file__).resolve().parents[1]
SHAPE = Geometry("nmos", 0.74e-6, 0.13e-6)
GRID = np.round(np.arange(0.0, 1.4 + 1e-9, 0.005), 6)

# Device values near the tt PSP fit of the 0.74/0.13 NMOS at the two CI conditions
DEVICES = {
    "1p20V_25C": dict(vdd=1.2, temp=25.0, n=1.40, specific_current=3.0e-6, vt0=0.44),
    "0p40V_m40C": dict(vdd=0.4, temp=-40.0, n=1.47, specific_current=1.6e-6, vt0=0.49),
}


def device(condition: str = "1p20V_25C") -> ekv.EKVFit:
    values = DEVICES[condition]
    return ekv.EKVFit(n=values["n"], ut=ekv.thermal_voltage(values["temp"]),
                      specific_current=values["specific_current"], specific_current_square=0.0,
                      vt0=values["vt0"], ic_on=0.0, fit_points=0, gm_id_curve=np.array([]))


def sweep(condition: str = "1p20V_25C", voltages=GRID) -> tuple[np.ndarray, np.ndarray]:
    return voltages.copy(), np.asarray(ekv.drain_current(voltages, device(condition)))


def fit(voltages, currents, min_points: int = 20, condition: str = "1p20V_25C", vdd: float | None = None):
    values = DEVICES[condition]
    return ekv.fit_sweep(voltages, currents, vdd or values["vdd"], values["temp"], SHAPE.w, SHAPE.l, min_points)


def gate_voltage(ic: float, condition: str = "1p20V_25C") -> float:
    true = device(condition)
    return true.vt0 + true.n_ut * ekv.pinch_for(ic)


# SYNTHETIC DEVICE

@pytest.mark.parametrize("condition", sorted(DEVICES))
def test_fit_recovers_device(condition):
    true = device(condition)
    result = fit(*sweep(condition), condition=condition)
    assert result.n == pytest.approx(true.n, rel=0.01)
    assert result.specific_current == pytest.approx(true.specific_current, rel=0.01)
    assert result.vt0 == pytest.approx(true.vt0, rel=0.01)
    assert result.specific_current_square == pytest.approx(result.specific_current * SHAPE.l / SHAPE.w)


@pytest.mark.parametrize("condition", sorted(DEVICES))
def test_gm_id_curve_follows_ekv(condition):
    true = device(condition)
    result = fit(*sweep(condition), condition=condition)
    expected = ekv.normalised_gm_id(ekv.IC_GRID) / true.n_ut
    assert np.all(np.isfinite(result.gm_id_curve))
    assert result.gm_id_curve == pytest.approx(expected, rel=0.01)


# THRESHOLD POINT

def test_threshold_inversion_coefficient():
    charge = 0.426
    assert 2 * charge + math.log(charge) == pytest.approx(0.0, abs=0.01)
    assert float(ekv.ic_from_pinch(0.0)) == pytest.approx(charge * charge + charge, rel=0.01)
    assert float(ekv.ic_from_pinch(0.0)) == pytest.approx(ekv.IC_THRESHOLD, rel=0.01)
    assert abs(ekv.pinch_for(0.61)) < 0.01


@pytest.mark.parametrize("ic", [1e-3, 0.61, 30.0])
def test_pinch_and_ic_are_inverse(ic):
    assert float(ekv.ic_from_pinch(ekv.pinch_for(ic))) == pytest.approx(ic, rel=1e-9)


# SWING ON A PSP SWEEP

@pytest.mark.spice
def test_slope_factor_matches_swing(tmp_path):
    settings = tomllib.loads((ROOT / "flow.toml").read_text())["sweep"]
    deck = sweep_deck(corner_point("tt"), 1.2, 25.0, [SHAPE], settings)
    result, = run_many([Run("tt_1p20V_25C", deck)], open_kit("ihp-sg13g2"), tmp_path, 1)
    data = read_sweep(result.folder / "sweep.txt", [SHAPE])
    voltages, currents = data["vgs"], data[(SHAPE.name, "full")]
    fitted = ekv.fit_sweep(voltages, currents, 1.2, 25.0, SHAPE.w, SHAPE.l, int(settings["min_fit_points"]))

    # two points well below VT0
    low = int(np.flatnonzero(np.isclose(voltages, 0.20))[0])
    high = int(np.flatnonzero(np.isclose(voltages, 0.26))[0])
    assert currents[high] / fitted.specific_current < 0.01

    decades = math.log10(currents[high] / currents[low])
    swing_mv = 1000.0 * (voltages[high] - voltages[low]) / decades
    thermal_mv = 1000.0 * 1.380649e-23 * (25.0 + 273.15) / 1.602176634e-19
    n_swing = swing_mv / (thermal_mv * math.log(10.0))
    assert 1.0 < n_swing < 2.0
    assert fitted.n == pytest.approx(n_swing, rel=0.05)
    assert ekv.swing_slope_factor(voltages, currents, 25.0, low, high) == pytest.approx(n_swing, rel=1e-9)


# GARBLED SWEEPS

def test_nan_current_raises():
    voltages, currents = sweep()
    currents[40] = np.nan
    with pytest.raises(ekv.FitError, match="not finite"):
        fit(voltages, currents)


def test_zero_current_raises():
    voltages, currents = sweep()
    currents[40] = 0.0
    with pytest.raises(ekv.FitError, match="zero drain current"):
        fit(voltages, currents)


def test_decreasing_voltage_raises():
    voltages, currents = sweep()
    voltages[[40, 41]] = voltages[[41, 40]]
    with pytest.raises(ekv.FitError, match="not strictly increasing"):
        fit(voltages, currents)


def test_too_few_points_raise():
    voltages, currents = sweep()
    with pytest.raises(ekv.FitError, match="holds 21 points"):
        fit(voltages[:21], currents[:21], min_points=20)


def test_shape_mismatch_raises():
    voltages, currents = sweep()
    with pytest.raises(ekv.FitError, match="differ in shape"):
        fit(voltages, currents[:-1])


def test_sweep_below_threshold_raises():
    voltages, currents = sweep(voltages=GRID[GRID <= gate_voltage(0.3)])
    with pytest.raises(ekv.FitError, match="misses 0.61"):
        fit(voltages, currents, min_points=5)


def test_moderate_inversion_point_count_limit():
    # sweep ends near IC = 3, so every extra point adds one moderate-inversion point
    voltages, currents = sweep(voltages=GRID[GRID <= gate_voltage(3.0)])
    count = fit(voltages, currents, min_points=1, vdd=0.4).fit_points
    assert count > 20

    exact = fit(voltages, currents, min_points=count, vdd=0.4)
    assert exact.fit_points == count
    with pytest.raises(ekv.FitError, match=f"only {count - 1} sweep points in moderate inversion"):
        fit(voltages[:-1], currents[:-1], min_points=count, vdd=0.4)


# WEAK-INVERSION SPIKE

def test_running_median_removes_spike():
    plateau = np.full(11, 30.0)
    plateau[5] *= 1.05
    assert ekv.running_median(plateau, ekv.PLATEAU_SPAN) == pytest.approx(np.full(11, 30.0))


def test_slope_factor_ignores_spike():
    true = device()
    voltages, currents = sweep()
    clean = fit(voltages, currents).n

    # A 1.6 % dip in one current puts a 5 % spike into gm/ID at the next point.
    dip = int(np.flatnonzero(np.isclose(voltages, 0.10))[0])
    step = math.exp(0.005 / true.n_ut)
    depth = 0.05 * (step * step - 1.0)
    currents[dip] *= 1.0 - depth
    gm_id = np.gradient(currents, voltages) / currents
    spike = gm_id[dip + 1] / gm_id[dip + 3]
    assert spike == pytest.approx(1.05, rel=0.01)
    assert 1.0 / (true.ut * gm_id.max()) < 0.96 * clean

    assert fit(voltages, currents).n == pytest.approx(clean, rel=1e-3)
