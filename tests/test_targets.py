import math
import subprocess

import numpy as np
import pandas as pd
import pytest

import egret.cells.arcs
import egret.cells.speeds
import egret.cells.transient
import egret.liberty.static
import egret.spice.run
from egret.cells.edges import ArcEdge, geometry_name
from egret.model import features as feat
from drives import ramp_drives
from egret.cells.drive import RAMP, RAMP_EDGE
from egret.model.regress import CorrectionError, EdgeModel, correction_box, correction_inputs, fit_correction, fit_edge

INV8_RISE = ArcEdge("sg13g2_inv_8", "A", "Y", (), "rise", "negative_unate", None, ("pmos", 1.12e-6, 1.3e-7),
                    ("nmos", 0.74e-6, 1.3e-7), 1, 8, "X1", 17.7e-15, 1, 8)
SETTINGS = {"restarts": 2, "random_state": 0, "min_length_scale": 0.05,
            "max_noise_share": 0.01}


# DELAY TARGET

def test_negative_delay_round_trips():
    slew, load, scale = 476e-9, 1e-15, INV8_RISE.c_int * 0.4 ** 2
    share = np.linspace(0.0, 1.0, 1001)
    ramp = feat.Ramp(share, (2e-7 * np.maximum(share - 0.3, 0.0),), 2e-7, RAMP_EDGE)
    estimate = feat.delay_estimate(feat.Chain((), ramp), INV8_RISE.c_int, 0.4, slew, load)
    assert estimate < slew / 1.2
    target = feat.to_target("delay", -36.4e-9, estimate, slew, scale, RAMP.half)
    assert np.isfinite(target)
    assert feat.from_target("delay", target, estimate, slew, scale, RAMP.half) == pytest.approx(-36.4e-9, rel=1e-12)


# SLEW ESTIMATE

def test_knee_with_two():
    assert feat.knee(3.0, 4.0, 2.0) == pytest.approx(5.0, rel=1e-12)
    first, second = np.array([1e-12, 2e-10, 7e-9]), np.array([5e-11, 3e-11, 7e-9])
    assert np.allclose(feat.knee(first, second, 2.0), np.hypot(first, second), rtol=1e-12)


def test_knee_approaches_the_larger():
    values = [feat.knee(3.0, 4.0, p) for p in (2.0, 4.0, feat.KNEE_MAX, 50.0, 400.0)]
    assert np.all(np.diff(values) < 0)
    assert values[-1] == pytest.approx(4.0, rel=1e-12)
    assert values[2] == pytest.approx(4.0, rel=5e-3)


@pytest.mark.parametrize("p", [1.0, 2.0, 7.5, 400.0])
def test_knee_in_both_orders(p):
    assert feat.knee(3e-11, 8e-10, p) == feat.knee(8e-10, 3e-11, p)


def synthetic_slews(a, b, p):
    rc, slew = np.meshgrid(np.geomspace(2e-12, 2e-9, 7), np.geomspace(2e-12, 5e-9, 7), indexing="ij")
    rc, slew = rc.ravel(), slew.ravel()
    return rc, slew, feat.knee(a * rc, b * slew, p)


def test_fit_slew_estimate_recovers_the_knee():
    a, b, p = feat.fit_slew_estimate(*synthetic_slews(0.7, 0.45, 3.0))
    assert (a, b, p) == (pytest.approx(0.7, rel=1e-4), pytest.approx(0.45, rel=1e-4), pytest.approx(3.0, rel=1e-4))


def test_fit_slew_estimate_needs_four_points():
    rc, slew, transition = synthetic_slews(0.7, 0.45, 3.0)
    with pytest.raises(ValueError, match="at least four points"):
        feat.fit_slew_estimate(rc[:3], slew[:3], transition[:3])


@pytest.mark.parametrize("column", [0, 1, 2])
def test_fit_slew_estimate_refuses_nan(column):
    data = [np.array(values) for values in synthetic_slews(0.7, 0.45, 3.0)]
    data[column][5] = math.nan
    with pytest.raises(ValueError, match="at least four points"):
        feat.fit_slew_estimate(*data)


# REFIT WITHOUT SIMULATION

def device_frame():
    rows = []
    for point, shift in (("tt", 1.0), ("ss", 0.6), ("ff", 1.5)):
        for kind, width, vt0 in (("nmos", 0.74e-6, 0.33), ("pmos", 1.12e-6, 0.36)):
            rows.append({"condition": "1p20V_25C", "point": point, "geometry": geometry_name((kind, width, 1.3e-7)),
                         "ic_on": 40.0 * shift, "n_ut": 0.034 + 0.002 * shift, "vt0": vt0 / shift,
                         "is": 2e-6 * shift, "id_half": 3e-4 * shift})
    return pd.DataFrame(rows)


def training_frame(devices):
    generator = np.random.default_rng(5)
    rows = []
    for point in ("tt", "ss", "ff"):
        ramp = feat.chain_of(devices, "1p20V_25C", point, INV8_RISE, 1.2)
        for index in range(8):
            slew = 22e-12 * 0.5 * 120 ** generator.random()
            load = 1e-15 * 300 ** generator.random()
            ramp_slew = feat.ramp_slew(ramp, INV8_RISE.c_int, 1.2, slew, load)
            rows.append({"process": point, "round": 0, "index": index, "slew": slew, "load": load,
                         "delay": 0.9 * float(feat.delay_estimate(ramp, INV8_RISE.c_int, 1.2, slew, load)) - slew / 3,
                         "transition": float(feat.knee(0.8 * ramp_slew, 0.5 * slew, 2.5)),
                         "energy": (0.3 + 0.01 * index) * INV8_RISE.c_int * 1.44})
    return pd.DataFrame(rows)


def test_refit_starts_no_simulation(monkeypatch):
    calls = []

    def refuse(*args, **kwargs):
        calls.append(args)
        raise AssertionError("a refit started a simulation")

    for module in (egret.spice.run, egret.cells.transient, egret.cells.speeds, egret.cells.arcs,
                   egret.liberty.static):
        monkeypatch.setattr(module, "run_many", refuse)
    monkeypatch.setattr(egret.spice.run, "run_one", refuse)
    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(subprocess, "Popen", refuse)

    devices = feat.DeviceTable(device_frame(), ramp_drives(device_frame()))
    rows = training_frame(devices)
    model = fit_edge(rows, devices, INV8_RISE, "1p20V_25C", 1.2, SETTINGS)
    assert calls == []
    assert sorted(model.models) == sorted(feat.FIGURES)
    assert model.slew_a == pytest.approx(0.8, rel=1e-3) and model.slew_b == pytest.approx(0.5, rel=1e-3)
    predicted = model.predict(devices, "ss", INV8_RISE, rows.slew[:4], rows["load"][:4])
    assert all(np.all(np.isfinite(values)) for values in predicted.values())


# CORNER CORRECTION

BOX = {"slew_min_tau": 0.4, "slew_max_tau": 75.0, "load_min_ff": 0.8, "load_max_ff": 375.0}


def corner_frame(devices, tau: float):
    """Corner runs at ss, the box corners first, whose delay goes negative at large slews and whose internal
    energy changes sign inside the box, passing the review's -0.08 fJ at 1 fF and a 20 ps slew (the last row)."""
    generator = np.random.default_rng(11)
    chain = feat.chain_of(devices, "1p20V_25C", "ss", INV8_RISE, 1.2)
    scale = INV8_RISE.c_int * 1.44
    box = [(0.0, 0.0), (0.0, 1.0), (1.0, 0.0), (1.0, 1.0)]
    unit = box + [tuple(pair) for pair in generator.random((20, 2))]
    places = [(tau * 0.4 * (75 / 0.4) ** u_slew, 0.8e-15 * (375 / 0.8) ** u_load) for u_slew, u_load in unit]
    rows = []
    for index, (slew, load) in enumerate(places + [(20e-12, 1e-15)]):
        start = float(feat.delay_estimate(chain, INV8_RISE.c_int, 1.2, slew, load))
        rows.append({"process": "ss", "round": 1, "index": index, "slew": slew, "load": load, "tau": tau,
                     "delay": 0.6 * start - slew / 1.2,
                     "transition": float(feat.knee(0.9 * feat.ramp_slew(chain, INV8_RISE.c_int, 1.2, slew, load),
                                                   0.5 * slew, 2.5)),
                     "energy": -0.08e-15 + scale * (0.02 * math.log(load / 1e-15) + 0.01 * math.log(slew / 20e-12))})
    return pd.DataFrame(rows)


def corrected_model(rows=None, held=()):
    devices = feat.DeviceTable(device_frame(), ramp_drives(device_frame()))
    model = fit_edge(training_frame(devices), devices, INV8_RISE, "1p20V_25C", 1.2, SETTINGS)
    rows = corner_frame(devices, 22e-12) if rows is None else rows
    fitted = rows.drop(index=list(held))
    model.corrections["ss_1p20V_25C"] = fit_correction(model, fitted, devices, INV8_RISE, "ss", SETTINGS, BOX)
    return devices, model, rows


def test_correction_carries_a_negative_delay_and_energy():
    # the -0.08 fJ point and the first point of negative delay are held out of the fit and predicted
    devices = feat.DeviceTable(device_frame(), ramp_drives(device_frame()))
    rows = corner_frame(devices, 22e-12)
    negative = rows[rows.delay < 0]
    review = rows.index[-1]
    assert rows.energy[review] == pytest.approx(-0.08e-15) and len(negative) > 2 and (rows.energy > 0).sum() > 2
    held = [review, negative.index[negative.index >= 4][0]]
    devices, model, rows = corrected_model(rows, held)
    picked = rows.loc[held]
    predicted = model.predict(devices, "ss", INV8_RISE, picked.slew, picked["load"], corner="ss_1p20V_25C")
    # held out, the sign must survive and the value come within 1 % of the scale C_int VDD^2 (25 fJ)
    assert predicted["energy"][0] < 0
    assert predicted["energy"][0] == pytest.approx(-0.08e-15, abs=0.01 * INV8_RISE.c_int * 1.44)
    assert predicted["delay"][1] == pytest.approx(picked.delay.iloc[1], rel=0.05)
    assert predicted["delay"][1] < 0
    uncorrected = model.predict(devices, "ss", INV8_RISE, picked.slew, picked["load"])
    assert uncorrected["energy"][0] > 0 and uncorrected["delay"][1] > 0


def test_correction_of_another_corner_is_refused():
    devices, model, rows = corrected_model()
    with pytest.raises(CorrectionError, match="no correction for corner ff_1p20V_25C"):
        model.predict(devices, "ff", INV8_RISE, rows.slew[:1], rows["load"][:1], corner="ff_1p20V_25C")
    with pytest.raises(CorrectionError, match="fitted at ss, not tt"):
        model.predict(devices, "tt", INV8_RISE, rows.slew[:1], rows["load"][:1], corner="ss_1p20V_25C")


def test_correction_refuses_rows_of_two_process_points():
    devices = feat.DeviceTable(device_frame(), ramp_drives(device_frame()))
    model = fit_edge(training_frame(devices), devices, INV8_RISE, "1p20V_25C", 1.2, SETTINGS)
    rows = corner_frame(devices, 22e-12)
    rows.loc[3, "process"] = "ff"
    with pytest.raises(ValueError, match="more than one process point"):
        fit_correction(model, rows, devices, INV8_RISE, "ss", SETTINGS, BOX)


def test_corrected_model_round_trips(tmp_path):
    devices, model, rows = corrected_model()
    model.save(tmp_path / "model.json")
    loaded = EdgeModel.load(tmp_path / "model.json")
    picked = rows.iloc[:5]
    before = model.predict(devices, "ss", INV8_RISE, picked.slew, picked["load"], corner="ss_1p20V_25C")
    after = loaded.predict(devices, "ss", INV8_RISE, picked.slew, picked["load"], corner="ss_1p20V_25C")
    for figure in feat.FIGURES:
        assert np.array_equal(before[figure], after[figure])


# CORRECTION INPUTS

def test_bend_coordinate_of_a_single_stage_edge_by_hand():
    # one stage, so the output stage's gate sees the input ramp and the third input is ln(slew I / ((C_L + C_int) VDD))
    devices = feat.DeviceTable(device_frame(), ramp_drives(device_frame()))
    chain = feat.chain_of(devices, "1p20V_25C", "ss", INV8_RISE, 1.2)
    inputs = correction_inputs(chain, INV8_RISE.c_int, 1.2, [40e-12, 400e-12], [10e-15, 2e-15], 22e-12)
    current = chain.output.final
    assert inputs[0, 0] == pytest.approx(math.log(40 / 22), rel=1e-12)
    assert inputs[1, 1] == pytest.approx(math.log(2e-15), rel=1e-12)
    assert inputs[0, 2] == pytest.approx(math.log(40e-12 * current / ((10e-15 + INV8_RISE.c_int) * 1.2)), rel=1e-9)
    assert inputs[1, 2] - inputs[0, 2] == pytest.approx(math.log(10 * (10e-15 + INV8_RISE.c_int)
                                                                  / (2e-15 + INV8_RISE.c_int)), rel=1e-9)


def test_correction_box_holds_every_point_of_the_training_box():
    devices = feat.DeviceTable(device_frame(), ramp_drives(device_frame()))
    chain = feat.chain_of(devices, "1p20V_25C", "ss", INV8_RISE, 1.2)
    box = correction_box(chain, INV8_RISE.c_int, 1.2, 22e-12, BOX)
    slews = 22e-12 * np.geomspace(0.4, 75.0, 7)
    loads = np.geomspace(0.8e-15, 375e-15, 7)
    grid = correction_inputs(chain, INV8_RISE.c_int, 1.2, np.repeat(slews, 7), np.tile(loads, 7), 22e-12)
    assert np.all(grid >= box[0] - 1e-12) and np.all(grid <= box[1] + 1e-12)
    assert box[0] == pytest.approx(grid.min(axis=0), rel=1e-12) and box[1] == pytest.approx(grid.max(axis=0), rel=1e-12)


def test_added_points_serve_the_slew_correction_alone():
    devices = feat.DeviceTable(device_frame(), ramp_drives(device_frame()))
    model = fit_edge(training_frame(devices), devices, INV8_RISE, "1p20V_25C", 1.2, SETTINGS)
    rows = corner_frame(devices, 22e-12)
    common = len(rows) - 4
    timing = rows.copy()
    timing.loc[timing.index[-4:], "energy"] = np.nan           # the added points keep no energy
    correction = fit_correction(model, timing, devices, INV8_RISE, "ss", SETTINGS, BOX, common=common)
    assert len(correction.models["energy"].y) == len(correction.models["delay"].y) == common
    assert len(correction.models["transition"].y) == len(rows)
    timing.loc[timing.index[0], "energy"] = np.nan
    with pytest.raises(ValueError, match="a corner run without energy"):
        fit_correction(model, timing, devices, INV8_RISE, "ss", SETTINGS, BOX, common=common)
    with pytest.raises(ValueError, match="a corner run without energy"):
        fit_correction(model, timing, devices, INV8_RISE, "ss", SETTINGS, BOX)


def test_stage_chain_kept_per_device_table_and_process_point(tmp_path):
    devices, model, rows = corrected_model()
    picked = rows.iloc[:3]
    first = model.predict(devices, "ss", INV8_RISE, picked.slew, picked["load"], corner="ss_1p20V_25C")
    frame = device_frame()
    frame["n_ut"] = frame["n_ut"] * 1.05
    other = feat.DeviceTable(frame, ramp_drives(frame))
    moved = model.predict(other, "ss", INV8_RISE, picked.slew, picked["load"], corner="ss_1p20V_25C")
    model.save(tmp_path / "model.json")
    fresh = EdgeModel.load(tmp_path / "model.json")
    assert np.array_equal(moved["delay"], fresh.predict(other, "ss", INV8_RISE, picked.slew, picked["load"],
                                                         corner="ss_1p20V_25C")["delay"])
    assert not np.array_equal(first["delay"], moved["delay"])
    again = model.predict(devices, "ss", INV8_RISE, picked.slew, picked["load"], corner="ss_1p20V_25C")
    assert np.array_equal(first["delay"], again["delay"])


def test_without_a_common_design_every_run_serves_every_correction():
    # indices that skip a failed point, so the last index is past the count of rows
    devices = feat.DeviceTable(device_frame(), ramp_drives(device_frame()))
    model = fit_edge(training_frame(devices), devices, INV8_RISE, "1p20V_25C", 1.2, SETTINGS)
    rows = corner_frame(devices, 22e-12).drop(index=2)
    correction = fit_correction(model, rows, devices, INV8_RISE, "ss", SETTINGS, BOX)
    assert len(correction.models["delay"].y) == len(correction.models["energy"].y) == len(rows)
