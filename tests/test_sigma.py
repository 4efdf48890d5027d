import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from egret.cells.edges import geometry_name
from egret.cells.montecarlo import SampleSet, TablePoint
from egret.corners import Condition, Corner
from egret.model.features import Device, DeviceTable, delay_estimate, device_table
from egret.model.sigma import (MISMATCH_FILE, SCALE_LIMIT, SET_COLUMNS, SHAPE_COLUMNS, SigmaError,
                               SigmaModels, at_bound, chain_with, condition_of, device_sigma, fit_models, fit_scales,
                               forward_ic, gm_over_id, heldout_errors, model_spreads, pelgrom_coefficients,
                               shape_path, shifted, sigma_corners, sigma_misses, sigma_over_mean, sigma_vt,
                               skew_standard_error, skewness, spread, table_coordinate, table_parts,
                               training_shape)
from drives import ramp_drives, write_ramp_drives
from inv8_edges import INV8_FALL, INV8_RISE

BUILD = Path(__file__).resolve().parents[1] / "build"
COEFFICIENTS = {"nmos": 0.0039, "pmos": 0.0022}


# ESTIMATORS

def test_spread_of_a_lognormal_sample_with_known_spread():
    generator = np.random.default_rng(2026)
    values = 3e-9 * np.exp(generator.normal(0.0, 0.25, 20000))
    assert spread(values) == pytest.approx(0.25, rel=0.02)
    assert sigma_over_mean(spread(values)) == pytest.approx(np.std(values) / np.mean(values), rel=0.03)


def test_sigma_over_mean_by_hand():
    assert sigma_over_mean(0.3) == pytest.approx(math.sqrt(math.exp(0.09) - 1), rel=1e-12)
    assert sigma_over_mean(0.3) == pytest.approx(0.306878, abs=1e-6)


@pytest.mark.parametrize("values", [[1e-9], [1e-9, -1e-9, 2e-9], [1e-9, float("nan"), 2e-9], [1e-9, 0.0]])
def test_spread_refuses_bad_samples(values):
    with pytest.raises(SigmaError):
        spread(values)


@pytest.mark.parametrize("logs, expected", [
    ([0.0, 0.0, 3.0], math.sqrt(3)),      # m2 = 2, m3 = 2, g1 = 2 / 2^1.5, times sqrt(3 * 2) / 1
    ([0.0, 0.0, 0.0, 4.0], 2.0),          # m2 = 3, m3 = 6, g1 = 6 / 3^1.5, times sqrt(4 * 3) / 2
])
def test_skewness_by_hand(logs, expected):
    assert skewness(2e-9 * np.exp(logs)) == pytest.approx(expected, rel=1e-9)
    assert skewness(2e-9 * np.exp(-np.array(logs))) == pytest.approx(-expected, rel=1e-9)


def test_skewness_of_a_long_slow_tail():
    generator = np.random.default_rng(7)
    values = 1e-8 * np.exp(np.exp(generator.normal(0.0, 0.5, 400)))
    assert skewness(values) > 0.5
    assert skewness(1 / values) < -0.5


@pytest.mark.parametrize("values", [[1e-9, 2e-9], [3e-9] * 3, [1e-9, 1e-9, 0.0]])
def test_skewness_refuses(values):
    with pytest.raises(SigmaError):
        skewness(values)


def test_skew_standard_error_by_hand():
    assert skew_standard_error(200) == pytest.approx(math.sqrt(6 * 200 * 199 / (198 * 201 * 203)), rel=1e-12)
    assert skew_standard_error(200) == pytest.approx(0.1719, abs=1e-4)
    assert skew_standard_error(3) == pytest.approx(math.sqrt(1.5), rel=1e-12)


def test_skew_standard_error_refuses_two_samples():
    with pytest.raises(SigmaError, match="2 samples"):
        skew_standard_error(2)


def test_skewness_refuses_many_equal_samples():
    with pytest.raises(SigmaError):
        skewness([1.7e-9] * 200)


# The population spread of ln over (0, 0, d) is d sqrt(2) / 3, so the floor of 1e-9 lies at d = 2.12e-9
@pytest.mark.parametrize("step, kept", [(2.2e-9, True), (2.0e-9, False)])
def test_skewness_floor(step, kept):
    values = np.exp([0.0, 0.0, step])
    if kept:
        assert skewness(values) == pytest.approx(math.sqrt(3), rel=1e-4)
    else:
        with pytest.raises(SigmaError, match="without spread"):
            skewness(values)


# PELGROM COEFFICIENTS FROM THE KIT

def test_kit_coefficients(kit):
    assert pelgrom_coefficients(kit.models / MISMATCH_FILE) == COEFFICIENTS


def test_sigma_vt_by_hand():
    # inv_8 NMOS: eight fingers of 0.74 um by 0.13 um, each drawn on its own
    assert sigma_vt(0.0039, 0.74e-6, 0.13e-6, 8) == pytest.approx(0.0039 / math.sqrt(0.7696), rel=1e-9)
    assert sigma_vt(0.0039, 0.74e-6, 0.13e-6, 8) == pytest.approx(4.446e-3, rel=1e-3)


def test_device_sigma_by_hand():
    assert device_sigma(COEFFICIENTS, INV8_FALL, "on") == pytest.approx(4.446e-3, rel=1e-3)
    assert device_sigma(COEFFICIENTS, INV8_FALL, "off") == pytest.approx(0.0022 / math.sqrt(1.12 * 0.13 * 8), rel=1e-9)
    assert device_sigma(COEFFICIENTS, INV8_RISE, "on") == pytest.approx(2.038e-3, rel=1e-3)

    # three NMOS in series of two fingers each, held by one PMOS finger
    stacked = replace(INV8_FALL, stack=3, fingers=2, off_stack=1, off_fingers=1)
    assert device_sigma(COEFFICIENTS, stacked, "on") == pytest.approx(0.0039 / math.sqrt(0.74 * 0.13 * 6), rel=1e-9)
    assert device_sigma(COEFFICIENTS, stacked, "on") == pytest.approx(5.133e-3, rel=1e-3)
    assert device_sigma(COEFFICIENTS, stacked, "off") == pytest.approx(5.766e-3, rel=1e-3)


@pytest.mark.parametrize("text, message", [
    (".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n", "no delvto coefficient for pmos"),
    (".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_pmos_delvto_mm = 0.00x2\n", "unreadable"),
    (".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_pmos_delvto_mm = -0.0022\n", "not positive"),
])
def test_garbled_mismatch_file(tmp_path, text, message):
    path = tmp_path / MISMATCH_FILE
    path.write_text(text)
    with pytest.raises(SigmaError, match=message):
        pelgrom_coefficients(path)


def test_missing_mismatch_file(tmp_path):
    with pytest.raises(SigmaError, match="missing"):
        pelgrom_coefficients(tmp_path / MISMATCH_FILE)


# GM/ID AND THE STAGE CHAIN

def test_gm_over_id_limits():
    weak = Device(ic_on=1e-6, n_ut=0.03, vt0=0.45, specific_current=1e-6, id_half=1e-9)
    assert gm_over_id(weak) == pytest.approx(1 / 0.03, rel=1e-5)
    middle = replace(weak, ic_on=1.0)
    assert gm_over_id(middle) == pytest.approx((math.sqrt(5) - 1) / 2 / 0.03, rel=1e-12)


def weak_device(specific_current: float) -> Device:
    """A device whose IC at VDD = 0.4 V is the EKV law's own, about 0.09."""
    device = Device(ic_on=1.0, n_ut=0.03, vt0=0.47, specific_current=specific_current, id_half=1e-9)
    return replace(device, ic_on=forward_ic(device, 0.4))


def test_shift_moves_the_current_at_vdd_as_the_law_does():
    device = weak_device(1e-6)
    assert device.ic_on == pytest.approx(0.0887, rel=0.01)
    up = shifted(device, 1e-3, 0.4)
    assert up.vt0 == pytest.approx(0.471)
    assert math.log(device.ic_on / up.ic_on) / 1e-3 == pytest.approx(gm_over_id(device), rel=0.02)
    assert up.id_half / device.id_half == pytest.approx(up.ic_on / device.ic_on, rel=1e-12)
    down = shifted(device, -1e-3, 0.4)
    assert down.ic_on > device.ic_on and down.id_half > device.id_half


@pytest.fixture(scope="module")
def weak_inverter():
    on, off = weak_device(1.5e-6), weak_device(1.0e-6)
    rows = [{"condition": "0p40V_m40C", "point": "tt", "geometry": geometry_name(device), "ic_on": fit.ic_on,
             "n_ut": fit.n_ut, "vt0": fit.vt0, "is": fit.specific_current, "id_half": fit.id_half}
            for device, fit in ((INV8_FALL.on_device, on), (INV8_FALL.off_device, off))]
    return DeviceTable(pd.DataFrame(rows), ramp_drives(pd.DataFrame(rows))), on


def stage_delay(table, moved=None, delta=0.0, slew=1e-12, load=300e-15):
    chain = chain_with(table, "0p40V_m40C", "tt", INV8_FALL, 0.4, moved, delta)
    return float(delay_estimate(chain, INV8_FALL.c_int, 0.4, slew, load))


def test_on_device_sets_a_drive_limited_stage(weak_inverter):
    """A fast input into a large load: d ln(delay) / d VT0 of the on device is its gm/ID."""
    table, on = weak_inverter
    high, low = stage_delay(table, (0, "on"), 0.5e-3), stage_delay(table, (0, "on"), -0.5e-3)
    assert math.log(high / low) / 1e-3 == pytest.approx(gm_over_id(on), rel=0.01)
    assert stage_delay(table, (0, "off"), 1e-3) == pytest.approx(stage_delay(table), rel=1e-6)


@pytest.mark.parametrize("delta", [1e-3, -1e-3])
def test_off_device_moves_the_switching_at_a_slow_input(weak_inverter, delta):
    # A higher VT0 of the device turned off weakens the current holding the output, so the on device wins
    # earlier. A higher VT0 of the on device delays it.
    table, _ = weak_inverter
    nominal = stage_delay(table, slew=1.2e-6, load=1e-15)
    off = stage_delay(table, (0, "off"), delta, 1.2e-6, 1e-15)
    on = stage_delay(table, (0, "on"), delta, 1.2e-6, 1e-15)
    assert np.sign(off - nominal) == -np.sign(delta)
    assert np.sign(on - nominal) == np.sign(delta)


# SPREAD FROM THE EDGE MODEL OF THE BUILD

@pytest.fixture(scope="module")
def inv8_model():
    from egret.cells.speeds import load_speeds
    from egret.model.regress import EdgeModel, model_path
    path = model_path(BUILD, "0p40V_m40C", INV8_FALL.key)
    devices = device_table(BUILD)
    tau = load_speeds(BUILD / "cells" / "speeds.csv")[("0p40V_m40C", "tt")]
    return EdgeModel.load(path), devices, tau


@pytest.mark.built
def test_model_spread_at_a_fast_input_is_gm_over_id_times_sigma_vt(inv8_model, kit):
    model, devices, tau = inv8_model
    coefficients = pelgrom_coefficients(kit.models / MISMATCH_FILE)
    spreads = model_spreads(model, devices, coefficients, "tt", INV8_FALL, [0.5 * tau, 60 * tau],
                            [300e-15, 1e-15])
    assert {figure: list(parts) for figure, parts in spreads.items()} == {"delay": ["output"],
                                                                           "transition": ["output"]}
    delay, transition = spreads["delay"]["output"], spreads["transition"]["output"]
    on = devices.get("0p40V_m40C", "tt", geometry_name(INV8_FALL.on_device))
    expected = gm_over_id(on) * sigma_vt(0.0039, 0.74e-6, 0.13e-6, 8)
    assert expected / 1.5 < delay[0] < 1.5 * expected
    assert transition[1] < 0.1 * transition[0]
    assert delay.shape == (2,)


# SCALES

PREDICTED = np.array([0.1, 0.05, 0.2, 0.3, 0.15])


@pytest.mark.parametrize("ratios, expected", [
    ([1.0, 2.0, 4.0], 2.0),
    ([1.0, 2.0, 8.0, 4.0], math.sqrt(8.0)),
    ([0.5, 8.0], 2.0),
])
def test_one_part_takes_the_geometric_mean(ratios, expected):
    predicted = PREDICTED[:len(ratios)]
    measured = predicted * ratios
    assert fit_scales({"output": predicted}, measured) == {"output": pytest.approx(expected, rel=1e-12)}
    assert fit_scales({"output": predicted[::-1]}, measured[::-1])["output"] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("ratio, expected", [(19.0, 19.0), (21.0, SCALE_LIMIT), (1 / 19.0, 1 / 19.0),
                                             (1 / 21.0, 1 / SCALE_LIMIT)])
def test_one_part_scale_just_inside_and_past_the_bound(ratio, expected):
    scale = fit_scales({"output": PREDICTED}, ratio * PREDICTED)["output"]
    assert scale == pytest.approx(expected, rel=1e-12)
    assert at_bound(scale) is (ratio != expected)


@pytest.mark.parametrize("scale, held", [(SCALE_LIMIT, True), (1 / SCALE_LIMIT, True), (19.99, False),
                                         (1 / 19.99, False), (1.0, False)])
def test_at_bound(scale, held):
    assert at_bound(scale) is held


def synthetic(output_scale, inner_scale, factor=1.0):
    """Parts whose share moves from the output stage to the inner ones across the points, and the spreads
    they give at the scales named."""
    output = np.array([0.10, 0.08, 0.05, 0.03, 0.02, 0.01])
    inner = output[::-1].copy()
    return {"output": output, "inner": inner}, factor * np.hypot(output_scale * output, inner_scale * inner)


@pytest.mark.parametrize("output_scale, inner_scale", [(1.6, 0.5), (0.5, 1.6)])
def test_two_parts_recover_their_scales(output_scale, inner_scale):
    parts, measured = synthetic(output_scale, inner_scale)
    assert fit_scales(parts, measured) == {"output": pytest.approx(output_scale, rel=1e-6),
                                           "inner": pytest.approx(inner_scale, rel=1e-6)}


@pytest.mark.parametrize("inner_scale, expected", [(19.0, 19.0), (21.0, SCALE_LIMIT)])
def test_two_part_scale_just_inside_and_past_the_bound(inner_scale, expected):
    parts, measured = synthetic(1.0, inner_scale)
    assert fit_scales(parts, measured)["inner"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("factor, expected", [(100.0, SCALE_LIMIT), (0.01, 1 / SCALE_LIMIT)])
def test_two_part_scales_held_at_either_bound(factor, expected):
    parts, measured = synthetic(1.0, 1.0, factor)
    scales = fit_scales(parts, measured)
    assert scales == {"output": pytest.approx(expected, rel=1e-6), "inner": pytest.approx(expected, rel=1e-6)}
    assert at_bound(scales["output"]) and at_bound(scales["inner"])


GOOD = [0.1, 0.2]


@pytest.mark.parametrize("parts, measured", [
    ({"output": []}, []),
    ({"output": [0.1]}, GOOD),
    ({"output": GOOD, "inner": [0.1]}, GOOD),
    ({"output": [0.1, float("nan")]}, GOOD),
    ({"output": GOOD, "inner": [0.1, float("inf")]}, GOOD),
    ({"output": GOOD}, [0.1, float("nan")]),
    ({"output": GOOD}, [0.1, -0.1]),
    ({"output": GOOD, "inner": GOOD}, [0.1, 0.0]),
    ({"output": [0.1, 0.0]}, GOOD),
    ({"output": [0.1, -0.2]}, GOOD),
])
def test_fit_scales_refuses(parts, measured):
    with pytest.raises(SigmaError):
        fit_scales(parts, measured)


# SIGMA MODELS

SF, TT = ("sf", "0p40V_m40C"), ("tt", "0p40V_m40C")
SCALES = {(*SF, INV8_RISE.key, "delay", "output"): 1.25, (*SF, INV8_RISE.key, "transition", "output"): 0.8}


def test_models_round_trip(tmp_path):
    SigmaModels(SCALES).save(tmp_path / "sigma.csv")
    back = SigmaModels.load(tmp_path / "sigma.csv")
    assert back.scales == pytest.approx(SCALES, rel=1e-6)
    assert back.ratio(*SF, INV8_RISE.key, "delay", {"output": 0.1}) == pytest.approx(sigma_over_mean(0.125), rel=1e-6)
    assert back.spread(*SF, INV8_RISE.key, "transition", {"output": [0.1, 0.2]}) \
        == pytest.approx([0.08, 0.16], rel=1e-6)
    assert back.shapes == {}
    with pytest.raises(SigmaError, match="no sigma model"):
        back.ratio(*SF, INV8_FALL.key, "delay", {"output": 0.1})


# 20 is held at the bound, 19 is not
def test_scale_rows_list_the_scales_at_the_bound(kit, tmp_path):
    from egret.config import Flow
    from egret.report.sigma_report import scale_rows
    flow = Flow(tmp_path, "ci", {"build": "build"}, [], kit)
    (flow.build / "models").mkdir(parents=True)
    SigmaModels({(*SF, INV8_RISE.key, "delay", "output"): 19.0, (*SF, INV8_RISE.key, "delay", "inner"): SCALE_LIMIT,
                 (*SF, INV8_FALL.key, "delay", "output"): 1.0}).save(flow.build / "models" / "sigma.csv")
    assert scale_rows(flow)[2:] == [f"| sf | 0p40V_m40C | {INV8_RISE.key} | delay | inner | 20 |"]
    SigmaModels(SCALES).save(flow.build / "models" / "sigma.csv")
    assert scale_rows(flow) == ["No scale is held at its bound."]


def test_two_part_spread_by_hand():
    key = INV8_RISE.key
    models = SigmaModels({(*SF, key, "delay", "output"): 2.0, (*SF, key, "delay", "inner"): 0.5})
    # (2 x 0.1)^2 + (0.5 x 0.4)^2 = 0.08, and (2 x 0.3)^2 alone
    assert models.spread(*SF, key, "delay", {"output": [0.1, 0.3], "inner": [0.4, 0.0]}) \
        == pytest.approx([math.sqrt(0.08), 0.6], rel=1e-12)
    single = SigmaModels({(*SF, key, "delay", "output"): 2.0})
    with pytest.raises(SigmaError, match=r"no sigma model for .* \(inner\)"):
        single.spread(*SF, key, "delay", {"output": 0.1, "inner": 0.4})


def test_trained_only_at_its_own_point():
    models = SigmaModels(SCALES)
    assert models.trained(*SF)
    assert not models.trained(*TT)
    assert not models.trained("sf", "0p40V_25C") and not models.trained("sf", "0p45V_m40C")
    with pytest.raises(SigmaError, match="no sigma trained at tt 0p40V_m40C"):
        models.spread(*TT, INV8_RISE.key, "delay", {"output": 0.1})
    with pytest.raises(SigmaError, match="not a condition name"):
        models.trained("sf", "0.40V_m40C")


# sf is trained and held out, ss trained alone, and fs held out alone
def test_sigma_corners_are_trained_and_held_out():
    models = SigmaModels(SCALES | {("ss", "0p40V_m40C", INV8_RISE.key, "delay", "output"): 1.0})
    corners = [Corner("sf_0p40V_m40C", "sf", 0.4, -40.0), Corner("ss_0p40V_m40C", "ss", 0.4, -40.0),
               Corner("fs_0p60V_125C", "fs", 0.6, 125.0), Corner("sf_0p40V_25C", "sf", 0.4, 25.0)]
    sets = [replace(HELDOUT, corner=corner.name) for corner in corners if corner.process != "ss"] \
        + [SampleSet(32, "training", "ss", Condition(0.4, -40.0), 20, kinds=("fast",))]
    assert sigma_corners(corners, models, sets) == {"sf_0p40V_m40C"}
    assert sigma_corners(corners, models, sets[1:]) == set()
    assert sigma_corners(corners[1:], models, sets) == set()


@pytest.mark.parametrize("name, expected", [("0p40V_m40C", (0.4, -40.0)), ("1p20V_25C", (1.2, 25.0)),
                                            ("0p60V_125C", (0.6, 125.0))])
def test_condition_of(name, expected):
    assert condition_of(name) == expected


@pytest.mark.parametrize("name", ["0.40V_m40C", "0p40V", "0p40V_-40C", "0p40V_m40C_sf", ""])
def test_condition_of_refuses(name):
    with pytest.raises(SigmaError, match="not a condition name"):
        condition_of(name)


HEADER = "process,condition,edge_key,figure,part,scale\n"
SHAPE_HEADER = ",".join(SHAPE_COLUMNS) + "\n"


@pytest.mark.parametrize("text", [HEADER,
                                  "condition,edge_key,figure,scale\n0p40V_m40C,a,delay,1\n",
                                  "process,condition,edge_key,figure,part\nsf,0p40V_m40C,a,delay,output\n",
                                  "condition,process,edge_key,figure,part,scale\n0p40V_m40C,sf,a,delay,output,1\n",
                                  HEADER + "sf,0p40V_m40C,a,delay,output,-1\n",
                                  HEADER + "sf,0p40V_m40C,a,delay,output,0\n",
                                  HEADER + "sf,0p40V_m40C,a,delay,output,x\n",
                                  HEADER + "sf,0p40V_m40C,a,delay,output,\n",
                                  HEADER + "sf,0p40V_m40C,a,delay,stage,1\n",
                                  HEADER + "sf,0.40V,a,delay,output,1\n"])
def test_models_refuse_garbled_files(tmp_path, text):
    (tmp_path / "sigma.csv").write_text(text)
    (tmp_path / "sigma_shape.csv").write_text(SHAPE_HEADER)
    with pytest.raises(ValueError):
        SigmaModels.load(tmp_path / "sigma.csv")


def test_models_missing(tmp_path):
    with pytest.raises(SigmaError, match="missing"):
        SigmaModels.load(tmp_path / "sigma.csv")


# SHAPE ALONG THE LOAD

def test_table_coordinate_by_hand():
    loads = np.meshgrid([1e-11, 4e-11], [1e-15, 3e-15, 1e-13], indexing="ij")[1]
    expected = [[0.0, 1.098612, 4.605170]] * 2
    assert np.allclose(table_coordinate(loads), expected, atol=1e-6)
    assert table_coordinate(3e-14) == pytest.approx(3.401197, abs=1e-6)


SHAPED = SigmaModels(SCALES, {(*SF, INV8_RISE.key, "delay"): ((1.0, 3.0), (0.5, -0.1))})


# At both knots, a quarter of the way between them, and held below and above them
def test_shape_at_and_between_its_knots():
    coordinates = [1.0, 3.0, 1.5, 0.0, 5.0]
    residuals = [0.5, -0.1, 0.35, 0.5, -0.1]
    spreads = SHAPED.spread(*SF, INV8_RISE.key, "delay", {"output": [0.1] * 5}, coordinates)
    assert spreads == pytest.approx(0.125 * np.exp(residuals), rel=1e-12)
    assert SHAPED.ratio(*SF, INV8_RISE.key, "delay", {"output": 0.1}, 3.0) \
        == pytest.approx(sigma_over_mean(0.125 * math.exp(-0.1)), rel=1e-12)
    assert SHAPED.spread(*SF, INV8_RISE.key, "transition", {"output": 0.1}) == pytest.approx(0.08, rel=1e-12)


def test_reshaped_model_needs_the_coordinate():
    with pytest.raises(SigmaError, match="has a shape and needs the point's place in the table"):
        SHAPED.ratio(*SF, INV8_RISE.key, "delay", {"output": 0.1})


def test_shape_round_trip(tmp_path):
    SHAPED.save(tmp_path / "sigma.csv")
    assert shape_path(tmp_path / "sigma.csv") == tmp_path / "sigma_shape.csv"
    assert list(pd.read_csv(tmp_path / "sigma_shape.csv").columns) == SHAPE_COLUMNS
    back = SigmaModels.load(tmp_path / "sigma.csv")
    (key, (coordinates, residuals)), = back.shapes.items()
    assert key == (*SF, INV8_RISE.key, "delay")
    assert coordinates == pytest.approx((1.0, 3.0), rel=1e-6) and residuals == pytest.approx((0.5, -0.1), rel=1e-6)


KNOT = f"sf,0p40V_m40C,{INV8_RISE.key},delay,"
FALL_KNOT = f"sf,0p40V_m40C,{INV8_FALL.key},delay,"
ORDER = "two or more finite points in rising order"


@pytest.mark.parametrize("text, message", [
    (None, "sigma_shape.csv: missing"),
    ("process,condition,edge_key,figure,log_residual\n", "not a sigma shape file"),
    (SHAPE_HEADER + KNOT + "1.0,0.5\n", ORDER),
    (SHAPE_HEADER + KNOT + "1.0,0.5\n" + KNOT + "nan,-0.1\n", ORDER),
    (SHAPE_HEADER + KNOT + "1.0,0.5\n" + KNOT + "3.0,inf\n", ORDER),
    (SHAPE_HEADER + KNOT + "1.0,0.5\n" + KNOT + "3.0,\n", ORDER),
    (SHAPE_HEADER + KNOT + "3.0,0.5\n" + KNOT + "1.0,-0.1\n", ORDER),
    (SHAPE_HEADER + KNOT + "1.0,0.5\n" + KNOT + "1.0,-0.1\n", ORDER),
    (SHAPE_HEADER + KNOT + "1.0,0.5\n" + KNOT + "3.0,x\n", "not a number"),
    (SHAPE_HEADER + FALL_KNOT + "1.0,0.5\n" + FALL_KNOT + "3.0,-0.1\n", "without a scale"),
])
def test_shape_file_refusals(tmp_path, text, message):
    SigmaModels(SCALES).save(tmp_path / "sigma.csv")
    if text is None:
        (tmp_path / "sigma_shape.csv").unlink()
    else:
        (tmp_path / "sigma_shape.csv").write_text(text)
    with pytest.raises(ValueError, match=message):
        SigmaModels.load(tmp_path / "sigma.csv")


def measured_at(miss):
    """Spread whose sigma/mu the pooled spread of 0.1 misses by the fraction given."""
    return math.sqrt(math.log1p((sigma_over_mean(0.1) / (1 + miss)) ** 2))


# The shape passes the model through every training point, however small the pooled scale's miss there,
# over or under
@pytest.mark.parametrize("miss", [1e-3, -1e-3, 0.35, -0.35])
def test_training_shape_through_every_point(miss):
    measured = [0.1, 0.1, measured_at(miss)]
    shape = training_shape({"output": [0.1] * 3}, {"output": 1.0}, measured, [0.0, 2.0, 4.0])
    assert shape[0] == (0.0, 2.0, 4.0)
    assert shape[1] == pytest.approx((0.0, 0.0, math.log(measured[2] / 0.1)), abs=1e-12)
    model = SigmaModels({(*SF, INV8_RISE.key, "delay", "output"): 1.0}, {(*SF, INV8_RISE.key, "delay"): shape})
    assert model.spread(*SF, INV8_RISE.key, "delay", {"output": [0.1] * 3}, [0.0, 2.0, 4.0]) \
        == pytest.approx(measured, rel=1e-12)


def test_training_shape_refuses_a_point_without_its_place():
    with pytest.raises(SigmaError, match="no place in the table"):
        training_shape({"output": [0.1] * 3}, {"output": 1.0}, [0.1, 0.1, 0.2], [0.0, math.nan, 4.0])


def test_training_shape_averages_the_points_at_one_load():
    shape = training_shape({"output": [0.1] * 3}, {"output": 1.0}, [0.2, 0.15, 0.1], [1.0, 1.0, 3.0])
    assert shape[0] == (1.0, 3.0)
    assert shape[1] == pytest.approx((math.log(3.0) / 2, 0.0), abs=1e-12)
    assert training_shape({"output": [0.1] * 3}, {"output": 1.0}, [0.2, 0.15, 0.1], [1.0, 1.0, 1.0]) is None


# PARTS OF A TABLE ROW

@pytest.mark.parametrize("inner, parts", [(0.03, {"output": 0.02, "inner": 0.03}), (math.nan, {"output": 0.02}),
                                          ("", {"output": 0.02}), (None, {"output": 0.02})])
def test_table_parts(inner, parts):
    assert table_parts({"predictor_output": 0.02, "predictor_inner": inner}) == parts


def test_table_parts_through_the_file(tmp_path):
    rows = [dict.fromkeys(SET_COLUMNS, 1.0) | {"predictor_output": 0.02, "predictor_inner": inner}
            for inner in (math.nan, 0.03)]
    pd.DataFrame(rows, columns=SET_COLUMNS).to_csv(tmp_path / "sets.csv", index=False)
    back = pd.read_csv(tmp_path / "sets.csv").to_dict("records")
    assert [table_parts(row) for row in back] == [{"output": 0.02}, {"output": 0.02, "inner": 0.03}]


@pytest.mark.parametrize("row", [{"predictor_inner": 0.03}, {"predictor_output": "x"}])
def test_table_parts_refuses(row):
    with pytest.raises((KeyError, ValueError)):
        table_parts(row)


# MODEL OF A PROFILE FROM THE SAMPLES

PLACES = {"fast": 0.0, "reference": 1.5, "slow": 3.0}    # ln(load / 1 fF) of each training kind


def training_rows(number, process, factor, role="training", kinds=("fast", "slow")):
    return [{"set": number, "role": role, "process": process, "condition": "0p40V_m40C", "edge_key": INV8_RISE.key,
             "kind": kind, "figure": figure, "spread": factor * 0.1, "coordinate": PLACES[kind],
             "predictor_output": 0.1, "predictor_inner": math.nan}
            for kind in kinds for figure in ("delay", "transition")]


TRAINED_KINDS = {31: ("fast", "slow"), 32: ("fast", "slow")}


# The delay spread is 0.1 at the fast point and 0.4 at the slow one, so the pooled 0.2 misses both
def test_fit_models_stores_a_shape():
    rows = training_rows(32, "sf", 1.0)
    for row in rows:
        row["coordinate"] = {"fast": 0.0, "slow": 3.0}[row["kind"]]
        if (row["kind"], row["figure"]) == ("slow", "delay"):
            row["spread"] = 0.4
    models = fit_models(pd.DataFrame(rows, columns=SET_COLUMNS), [INV8_RISE.key], TRAINED_KINDS)
    assert models.scales[(*SF, INV8_RISE.key, "delay", "output")] == pytest.approx(2.0, rel=1e-12)
    coordinates, residuals = models.shapes[(*SF, INV8_RISE.key, "delay")]
    assert coordinates == (0.0, 3.0)
    assert residuals == pytest.approx((-math.log(2.0), math.log(2.0)), rel=1e-12)
    assert models.shapes[(*SF, INV8_RISE.key, "transition")] == ((0.0, 3.0), (0.0, 0.0))
    assert models.spread(*SF, INV8_RISE.key, "delay", {"output": [0.1, 0.1]}, [0.0, 3.0]) \
        == pytest.approx([0.1, 0.4], rel=1e-12)


def test_fit_models_at_each_training_point():
    table = pd.DataFrame(training_rows(31, "ss", 2.0) + training_rows(32, "sf", 0.5)
                         + training_rows(27, "fs", 3.0, "heldout"), columns=SET_COLUMNS)
    models = fit_models(table, [INV8_RISE.key], TRAINED_KINDS)
    assert models.points == [SF, ("ss", "0p40V_m40C")]
    assert models.scales[("ss", "0p40V_m40C", INV8_RISE.key, "delay", "output")] == pytest.approx(2.0)
    assert models.scales[(*SF, INV8_RISE.key, "transition", "output")] == pytest.approx(0.5)
    assert len(models.scales) == 4
    with pytest.raises(SigmaError, match=r"sg13g2_inv_8/A@-/fall delay holds the kinds \[\]"):
        fit_models(table, [INV8_RISE.key, INV8_FALL.key], TRAINED_KINDS)


# A figure short of a kind, or holding one its set does not name, is refused
@pytest.mark.parametrize("kinds, held", [(("fast",), r"\['fast'\]"), (("fast", "slow", "reference"),
                                                                     r"\['fast', 'reference', 'slow'\]")])
def test_fit_models_refuses_the_wrong_kinds(kinds, held):
    table = pd.DataFrame(training_rows(32, "sf", 0.5, kinds=kinds), columns=SET_COLUMNS)
    with pytest.raises(SigmaError, match=f"delay holds the kinds {held}, the sets name \\['fast', 'slow'\\]"):
        fit_models(table, [INV8_RISE.key], TRAINED_KINDS)


@pytest.fixture
def profile(kit, tmp_path, monkeypatch):
    """A flow whose Monte Carlo holds one training set of inv_8 and whose edge model predicts 0.1 and 0.2."""
    import egret.cells.montecarlo as montecarlo
    import egret.cells.train as train
    import egret.devices.sweep as sweep
    import egret.model.regress as regress
    import egret.model.sigma as sigma
    from egret.config import Flow

    item = SampleSet(1, "training", "tt", Condition(0.4, -40.0), 4, kinds=("reference",))
    monkeypatch.setattr(montecarlo, "read_sets", lambda flow: [item])
    monkeypatch.setattr(train, "edges_of", lambda flow: [INV8_RISE])
    monkeypatch.setattr(sweep, "load_fits", lambda path: pd.DataFrame(
        columns=["condition", "point", "geometry", "ic_on", "n_ut", "vt0", "is", "id_half"]))
    monkeypatch.setattr(regress.EdgeModel, "load", classmethod(lambda cls, path: None))
    monkeypatch.setattr(sigma, "model_spreads", lambda *args: {"delay": {"output": np.array([0.1])},
                                                               "transition": {"output": np.array([0.2])}})
    flow = Flow(tmp_path, "ci", {"build": "build"}, [], kit)
    (tmp_path / "build" / "cells").mkdir(parents=True)
    pd.DataFrame(columns=montecarlo.NOMINAL_COLUMNS).to_csv(flow.build / "cells" / "mc_nominal.csv", index=False)
    write_speeds(flow.build, {("0p40V_m40C", "tt"): 2e-11})
    write_ramp_drives(flow.build, [("0p40V_m40C", "tt")])
    return flow


def write_speeds(build, taus):
    """speeds.csv of a build, tau at each condition and process given."""
    rows = [{"condition": condition, "vdd": condition_of(condition)[0], "temp": condition_of(condition)[1],
             "point": process, "tau": tau, "fall": tau, "rise": tau, "window": 1e-6}
            for (condition, process), tau in taus.items()]
    (build / "cells").mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows).to_csv(build / "cells" / "speeds.csv", index=False)


def write_samples(flow, delays, arc="A@-"):
    rows = [{"set": 1, "role": "training", "condition": "0p40V_m40C", "process": "tt", "sample": number,
             "seed": 41000 + number, "copy": number, "cell": "sg13g2_inv_8", "arc": arc, "edge": "rise",
             "kind": "reference", "slew": 4e-8, "load": 1e-14, "delay": delay, "transition": 2 * delay}
            for number, delay in enumerate(delays)]
    pd.DataFrame(rows).to_csv(flow.build / "cells" / "mc.csv", index=False)


def test_build_sigma_scales_measured_over_predicted(profile):
    from egret.model.sigma import build_sigma
    delays = [1.0e-8, 1.1e-8, 0.9e-8, 1.05e-8]
    write_samples(profile, delays)
    models = SigmaModels.load(build_sigma(profile))
    s = float(np.std(np.log(delays), ddof=1))
    assert models.scales == {(*TT, INV8_RISE.key, "delay", "output"): pytest.approx(s / 0.1, rel=1e-6),
                             (*TT, INV8_RISE.key, "transition", "output"): pytest.approx(s / 0.2, rel=1e-6)}
    table = pd.read_csv(profile.build / "models" / "sigma_sets.csv")
    assert list(table.figure) == ["delay", "transition"] and list(table.samples) == [4, 4]
    assert list(table.kind) == ["reference"] * 2
    assert list(table.predictor_output) == [0.1, 0.2] and table.predictor_inner.isna().all()
    assert list(table.coordinate) == pytest.approx([math.log(10.0)] * 2, rel=1e-6)
    assert models.shapes == {}


# A training set at a written corner's process and condition takes that corner's correction
@pytest.mark.parametrize("corners, named", [([Corner("tt_0p40V_m40C", "tt", 0.4, -40.0)], "tt_0p40V_m40C"),
                                            ([Corner("tt_0p40V_25C", "tt", 0.4, 25.0)], None)])
def test_build_sigma_takes_the_written_corner(profile, monkeypatch, corners, named):
    import egret.model.sigma as sigma
    seen = []
    monkeypatch.setattr(sigma, "model_spreads", lambda *args: seen.append(args[7]) or
                        {"delay": {"output": np.array([0.1])}, "transition": {"output": np.array([0.2])}})
    write_samples(profile, [1.0e-8, 1.1e-8, 0.9e-8, 1.05e-8])
    sigma.build_sigma(replace(profile, corners=corners))
    assert seen == [named]
    table = pd.read_csv(profile.build / "models" / "sigma_sets.csv", keep_default_na=False)
    assert list(table.corner) == [named or ""] * 2


def test_build_sigma_without_samples(profile):
    from egret.model.sigma import build_sigma
    with pytest.raises(SigmaError, match="mc.csv: missing"):
        build_sigma(profile)


def test_build_sigma_short_of_samples(profile):
    from egret.model.sigma import build_sigma
    write_samples(profile, [1.0e-8, 1.1e-8, 0.9e-8])
    with pytest.raises(SigmaError, match="at the reference point has 3 samples, 4 planned"):
        build_sigma(profile)


def test_build_sigma_with_an_unknown_arc_edge(profile):
    from egret.model.sigma import build_sigma
    write_samples(profile, [1.0e-8, 1.1e-8, 0.9e-8, 1.05e-8], arc="B@-")
    with pytest.raises(SigmaError, match="unknown arc edge sg13g2_inv_8/B@-/rise"):
        build_sigma(profile)


# HELD-OUT PAIRS

HELDOUT = SampleSet(24, "heldout", "sf", Condition(0.4, -40.0), 200, "sf_0p40V_m40C", "pairs.csv", 5.0,
                    ("middle", "switching"))
POINTS = {"middle": TablePoint("middle", 8.0, 30.0), "switching": TablePoint("switching", 25.0, 2.0)}
MODELS = SigmaModels({(*SF, edge.key, figure, "output"): 1.0 for edge in (INV8_RISE, INV8_FALL)
                      for figure in ("delay", "transition")})


def heldout_table(ratios: dict, samples=200, predictor=None):
    """Rows of (arc edge, kind, figure) whose model predicts sigma/mu 0.1, at the measured sigma/mu given, on a
    nominal of 1 s and an interval of the sample sigma alone, so the error judged is the error against it."""
    s = math.sqrt(math.log1p(0.1 ** 2)) if predictor is None else predictor
    return pd.DataFrame([{"set": 24, "role": "heldout", "corner": "sf_0p40V_m40C", "edge_key": key, "kind": kind,
                          "coordinate": math.log(POINTS[kind].load_ff), "figure": figure, "samples": samples,
                          "ratio": ratio, "sigma": ratio, "sigma_low": ratio, "sigma_high": ratio, "nominal": 1.0,
                          "predictor_output": s, "predictor_inner": math.nan}
                         for (key, kind, figure), ratio in ratios.items()])


@pytest.mark.parametrize("measured, passed", [(0.1 / 1.049, True), (0.1 / 1.051, False),
                                              (0.1 / 0.951, True), (0.1 / 0.949, False)])
def test_heldout_bound_both_senses(measured, passed):
    errors = heldout_errors(heldout_table({(INV8_FALL.key, "middle", "delay"): measured}), MODELS, [HELDOUT])
    row = errors.iloc[0]
    assert row.predicted == pytest.approx(0.1, rel=1e-9)
    assert row.error_pct == pytest.approx(100 * (0.1 - measured) / measured, rel=1e-9)
    assert row.judged_pct == pytest.approx(row.error_pct, rel=1e-9)
    assert bool(row.passed) is passed


def test_heldout_marks_the_written_figure():
    table = heldout_table({(INV8_FALL.key, "middle", "delay"): 0.1, (INV8_FALL.key, "middle", "transition"): 0.1})
    errors = heldout_errors(table, MODELS, [HELDOUT])
    assert list(zip(errors.figure, errors.written)) == [("delay", True), ("transition", False)]


def test_heldout_short_of_samples():
    with pytest.raises(SigmaError, match="199 samples, 200 planned"):
        heldout_errors(heldout_table({(INV8_FALL.key, "middle", "delay"): 0.1}, 199), MODELS, [HELDOUT])


def test_heldout_set_without_rows():
    with pytest.raises(SigmaError, match="no measured spread"):
        heldout_errors(heldout_table({(INV8_FALL.key, "middle", "delay"): 0.1}), MODELS,
                       [replace(HELDOUT, number=25)])


@pytest.mark.parametrize("measured, predictor", [(math.nan, None), (0.0, None), (-0.1, None), (math.inf, None),
                                                 (0.1, math.nan), (0.1, math.inf)])
def test_heldout_refuses_a_ratio_that_is_not_finite(measured, predictor):
    table = heldout_table({(INV8_FALL.key, "middle", "delay"): measured}, predictor=predictor)
    with pytest.raises(SigmaError, match="at the middle point has sigma/mu"):
        heldout_errors(table, MODELS, [HELDOUT])


# A missed slew never names the pair, whether it missed by more than the delay or by less
@pytest.mark.parametrize("delay, transition", [(0.06, 0.2), (0.2, 0.06)])
def test_misses_count_only_the_written_figure(delay, transition):
    table = heldout_table({(INV8_FALL.key, "middle", "delay"): delay, (INV8_FALL.key, "middle", "transition"):
                           transition, (INV8_FALL.key, "switching", "delay"): 0.2,
                           (INV8_FALL.key, "switching", "transition"): 0.1, (INV8_RISE.key, "middle", "delay"): 0.1,
                           (INV8_RISE.key, "middle", "transition"): 0.3})
    rows = sigma_misses("sf_0p40V_m40C", heldout_errors(table, MODELS, [HELDOUT]), POINTS)
    assert [(row["edge"], row["kind"]) for row in rows] == [("fall", "middle"), ("fall", "switching")]
    assert rows[0]["figure"] == "delay sigma at the middle point (8 tau, 30 fF)"
    assert rows[0]["worst_pct"] == pytest.approx(100 * (0.1 - delay) / delay, abs=0.01)
    assert rows[0]["ratio"] == pytest.approx(abs(0.1 - delay) / delay / 0.05, rel=1e-3)
    assert rows[1]["worst_pct"] == pytest.approx(-50.0)
    assert sigma_misses("fs_0p60V_125C", heldout_errors(table, MODELS, [HELDOUT]), POINTS) == []
