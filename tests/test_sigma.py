import math
from dataclasses import replace

import numpy as np
import pandas as pd
import pytest

from egret.cells.edges import geometry_name
from egret.model.features import Device, DeviceTable
from egret.model.sigma import (MISMATCH_FILE, SigmaError, SigmaModels, fit_scale, forward_ic, gm_over_id,
                               pelgrom_coefficients, predictors, shifted, sigma_over_mean, sigma_vt, spread,
                               vt_spreads)
from inv8_edges import INV8_FALL, INV8_RISE


# ESTIMATOR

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


# PELGROM COEFFICIENTS FROM THE KIT

def test_kit_coefficients(kit):
    assert pelgrom_coefficients(kit.models / MISMATCH_FILE) == {"nmos": 0.0039, "pmos": 0.0022}


def test_sigma_vt_by_hand():
    # inv_8 NMOS: eight fingers of 0.74 um by 0.13 um, each drawn on its own
    assert sigma_vt(0.0039, 0.74e-6, 0.13e-6, 8) == pytest.approx(0.0039 / math.sqrt(0.7696), rel=1e-9)
    assert sigma_vt(0.0039, 0.74e-6, 0.13e-6, 8) == pytest.approx(4.446e-3, rel=1e-3)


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


# GM/ID AND THE STAGE MODEL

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
    assert shifted(device, -1e-3, 0.4).ic_on > device.ic_on


def table_of(on: Device, off: Device) -> DeviceTable:
    rows = []
    for edge in (INV8_FALL,):
        for geometry, device in ((geometry_name(edge.on_device), on), (geometry_name(edge.off_device), off)):
            rows.append({"condition": "0p40V_m40C", "point": "tt", "geometry": geometry, "ic_on": device.ic_on,
                         "n_ut": device.n_ut, "vt0": device.vt0, "is": device.specific_current,
                         "id_half": device.id_half})
    return DeviceTable(pd.DataFrame(rows))


@pytest.fixture(scope="module")
def weak_inverter():
    on, off = weak_device(1.5e-6), weak_device(1.0e-6)
    return table_of(on, off), on


def test_one_drive_limited_stage_is_gm_over_id_times_sigma_vt(weak_inverter):
    """A fast input into a large load: the delay is the on device's drive, so s = gm/ID sigma(VT0)."""
    table, on = weak_inverter
    coefficients = {"nmos": 0.0039, "pmos": 0.0022}
    switching, transition = vt_spreads(table, coefficients, "0p40V_m40C", "tt", INV8_FALL, 0.4, 1e-12, 300e-15)
    expected = gm_over_id(on) * sigma_vt(0.0039, 0.74e-6, 0.13e-6, 8)
    assert switching == pytest.approx(expected, rel=0.02)
    assert transition == pytest.approx(expected, rel=0.02)


def test_slow_input_dilutes_the_switching_time(weak_inverter):
    table, on = weak_inverter
    coefficients = {"nmos": 0.0039, "pmos": 0.0022}
    fast = vt_spreads(table, coefficients, "0p40V_m40C", "tt", INV8_FALL, 0.4, 1e-12, 10e-15)[0]
    slow = vt_spreads(table, coefficients, "0p40V_m40C", "tt", INV8_FALL, 0.4, 100e-9, 10e-15)[0]
    assert slow < 0.5 * fast


def test_delay_carries_the_switching_spread(weak_inverter):
    table, _ = weak_inverter
    coefficients = {"nmos": 0.0039, "pmos": 0.0022}
    switching = vt_spreads(table, coefficients, "0p40V_m40C", "tt", INV8_FALL, 0.4, 12e-9, 10e-15)[0]
    out = predictors(table, coefficients, "0p40V_m40C", "tt", INV8_FALL, 0.4, 12e-9, 10e-15, 5e-9)
    assert out["delay"] == pytest.approx(switching * (5e-9 + 10e-9) / 5e-9, rel=1e-12)
    with pytest.raises(SigmaError, match="not positive"):
        predictors(table, coefficients, "0p40V_m40C", "tt", INV8_FALL, 0.4, 12e-9, 10e-15, -1e-9)


# SCALE AND MODELS

def test_fit_scale_is_the_geometric_mean():
    assert fit_scale([0.1, 0.2], [0.15, 0.2]) == pytest.approx(math.sqrt(1.5 * 1.0), rel=1e-12)


@pytest.mark.parametrize("predicted, measured", [([], []), ([0.1], [0.1, 0.2]), ([0.1, 0.0], [0.1, 0.1]),
                                                 ([0.1, float("nan")], [0.1, 0.1])])
def test_fit_scale_refuses(predicted, measured):
    with pytest.raises(SigmaError):
        fit_scale(predicted, measured)


def test_models_round_trip(tmp_path):
    keys = [(INV8_RISE.key, "delay"), (INV8_RISE.key, "transition")]
    models = SigmaModels(dict(zip(keys, (1.25, 0.8))), dict(zip(keys, (0.01, 0.02))))
    models.save(tmp_path / "sigma.csv")
    back = SigmaModels.load(tmp_path / "sigma.csv")
    assert back.ratio(INV8_RISE.key, "delay", 0.1) == pytest.approx(sigma_over_mean(0.125), rel=1e-6)
    with pytest.raises(SigmaError, match="no sigma model"):
        back.ratio(INV8_FALL.key, "delay", 0.1)


@pytest.mark.parametrize("predictor, spread_expected", [(0.0079, 0.01), (0.0081, 1.25 * 0.0081), (1e-5, 0.01)])
def test_floor_holds_where_the_stage_model_gives_almost_nothing(predictor, spread_expected):
    models = SigmaModels({(INV8_RISE.key, "delay"): 1.25}, {(INV8_RISE.key, "delay"): 0.01})
    assert models.spread(INV8_RISE.key, "delay", predictor) == pytest.approx(spread_expected, rel=1e-12)


def test_models_need_a_floor_for_every_scale():
    with pytest.raises(SigmaError, match="a scale and a floor"):
        SigmaModels({(INV8_RISE.key, "delay"): 1.25}, {})


@pytest.mark.parametrize("text", ["edge_key,figure,scale,floor\n", "edge_key,figure,scale\na,delay,1\n",
                                  "edge_key,figure,scale,floor\na,delay,-1,0.01\n",
                                  "edge_key,figure,scale,floor\na,delay,1,0\n",
                                  "edge_key,figure,scale,floor\na,delay,x,0.01\n"])
def test_models_refuse_garbled_files(tmp_path, text):
    (tmp_path / "sigma.csv").write_text(text)
    with pytest.raises((SigmaError, ValueError)):
        SigmaModels.load(tmp_path / "sigma.csv")


def test_models_missing(tmp_path):
    with pytest.raises(SigmaError, match="missing"):
        SigmaModels.load(tmp_path / "sigma.csv")


# MODEL OF A PROFILE FROM THE SAMPLES

@pytest.fixture
def profile(kit, tmp_path, monkeypatch):
    """A flow whose Monte Carlo holds one training set of inv_8 and whose stage model gives 0.1 and 0.2."""
    import egret.cells.montecarlo as montecarlo
    import egret.cells.speeds as speeds
    import egret.cells.train as train
    import egret.devices.sweep as sweep
    import egret.model.sigma as sigma
    from egret.cells.montecarlo import SampleSet
    from egret.config import Flow
    from egret.corners import Condition

    item = SampleSet(1, "training", "tt", Condition(0.4, -40.0), 4)
    monkeypatch.setattr(montecarlo, "read_sets", lambda flow: [item])
    monkeypatch.setattr(train, "edges_of", lambda flow: [INV8_RISE])
    monkeypatch.setattr(sweep, "load_fits", lambda path: pd.DataFrame(
        columns=["condition", "point", "geometry", "ic_on", "n_ut", "vt0", "is", "id_half"]))
    monkeypatch.setattr(speeds, "load_speeds", lambda path: {})
    monkeypatch.setattr(sigma, "reference_predictors", lambda *args: {INV8_RISE.key: {"delay": 0.1,
                                                                                      "transition": 0.2}})
    flow = Flow(tmp_path, "ci", {"build": "build"}, [], kit)
    (tmp_path / "build" / "cells").mkdir(parents=True)
    return flow


def write_samples(flow, delays, edge="rise", arc="A@-"):
    rows = [{"set": 1, "role": "training", "condition": "0p40V_m40C", "process": "tt", "sample": number,
             "seed": 41000 + number, "cell": "sg13g2_inv_8", "arc": arc, "edge": edge, "slew": 4e-8, "load": 1e-14,
             "delay": delay, "transition": 2 * delay} for number, delay in enumerate(delays)]
    pd.DataFrame(rows).to_csv(flow.build / "cells" / "mc.csv", index=False)


def test_build_sigma_scales_measured_over_predicted(profile):
    from egret.model.sigma import build_sigma
    delays = [1.0e-8, 1.1e-8, 0.9e-8, 1.05e-8]
    write_samples(profile, delays)
    models = SigmaModels.load(build_sigma(profile))
    s = float(np.std(np.log(delays), ddof=1))
    assert models.scales[(INV8_RISE.key, "delay")] == pytest.approx(s / 0.1, rel=1e-6)
    assert models.scales[(INV8_RISE.key, "transition")] == pytest.approx(s / 0.2, rel=1e-6)
    assert models.floors[(INV8_RISE.key, "delay")] == pytest.approx(s, rel=1e-6)
    table = pd.read_csv(profile.build / "models" / "sigma_sets.csv")
    assert list(table.figure) == ["delay", "transition"] and list(table.samples) == [4, 4]


def test_build_sigma_without_samples(profile):
    from egret.model.sigma import build_sigma
    with pytest.raises(SigmaError, match="mc.csv: missing"):
        build_sigma(profile)


def test_build_sigma_short_of_samples(profile):
    from egret.model.sigma import build_sigma
    write_samples(profile, [1.0e-8, 1.1e-8, 0.9e-8])
    with pytest.raises(SigmaError, match="has 3 samples, 4 planned"):
        build_sigma(profile)


def test_build_sigma_with_an_unknown_arc_edge(profile):
    from egret.model.sigma import build_sigma
    write_samples(profile, [1.0e-8, 1.1e-8, 0.9e-8, 1.05e-8], arc="B@-")
    with pytest.raises(SigmaError, match="unknown arc edges sg13g2_inv_8/B@-/rise"):
        build_sigma(profile)
