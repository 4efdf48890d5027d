import math
from dataclasses import replace

import numpy as np
import pandas as pd
import pytest
from drives import ramp_drives
from inv8_edges import INV8_FALL, INV8_RISE

from egret.cells.drive import Edge, Wave
from egret.cells.edges import Stage, geometry_name
from egret.model import features as feat

VDD = 0.40
N_UT = 0.03


def device(vt0=0.33, ic_on=0.05, specific=2e-6, n_ut=N_UT):
    return feat.Device(ic_on, n_ut, vt0, specific, 1e-8)


def table(on, off):
    rows = []
    for geometry, part in ((geometry_name(INV8_RISE.on_device), on), (geometry_name(INV8_RISE.off_device), off)):
        rows.append({"condition": "0p40V_m40C", "point": "tt", "geometry": geometry, "ic_on": part.ic_on,
                     "n_ut": part.n_ut, "vt0": part.vt0, "is": part.specific_current, "id_half": part.id_half})
    return feat.DeviceTable(pd.DataFrame(rows), ramp_drives(pd.DataFrame(rows)))


# EKV LAW

def test_threshold_sits_at_ic_of_0p61():
    # 2q + ln q = 0 at VG = VT0, so q = 0.4263 and IC = q^2 + q = 0.6080
    assert feat.inversion_coefficient(device(ic_on=100.0), 0.33) == pytest.approx(0.6080, rel=1e-3)


def test_weak_inversion_grows_by_e_per_n_ut():
    low, high = feat.inversion_coefficient(device(ic_on=1.0), [0.10, 0.10 + N_UT])
    assert high / low == pytest.approx(math.e, rel=2e-3)


def test_strong_inversion_is_capped_at_the_measured_ic():
    assert feat.inversion_coefficient(device(ic_on=40.0), 1.2) == pytest.approx(40.0)


# RAMP ESTIMATE

def test_slow_ramp_against_the_weak_inversion_integral():
    # The device turned on stays below IC 0.002, where IC = exp((VG - VT0)/nUT) to 0.2 %, and the
    # device turned off is too weak to matter. The charge C VDD/2 is then reached at
    # u = VT0/VDD + (nUT/VDD) ln(C VDD^2 / (2 A nUT T) + exp(-VT0/nUT)), T the full ramp time.
    on, off = device(vt0=0.58, ic_on=1.0, specific=4e-6), device(vt0=0.9, specific=1e-12)
    ramp = feat.ramp_of(table(on, off), "0p40V_m40C", "tt", INV8_RISE, VDD)
    slew, load = 2e-6, 20e-15
    duration = slew / 0.6
    pull = 4e-6 * INV8_RISE.fingers
    charge = (load + INV8_RISE.c_int) * VDD
    share = 0.58 / VDD + N_UT / VDD * math.log(charge * VDD / (2 * pull * N_UT * duration) + math.exp(-0.58 / N_UT))
    assert 0 < share < 1
    assert feat.ramp_time(ramp, INV8_RISE.c_int, VDD, slew, load) == pytest.approx(share * duration, rel=2e-3)


def test_fast_ramp_is_half_the_charge_over_the_final_current():
    on, off = device(vt0=0.2, ic_on=0.5), device(vt0=0.3)
    ramp = feat.ramp_of(table(on, off), "0p40V_m40C", "tt", INV8_RISE, VDD)
    load = 100e-15
    worked = 0.5 * (load + INV8_RISE.c_int) * VDD / ramp.final
    assert feat.ramp_time(ramp, INV8_RISE.c_int, VDD, 1e-15, load) == pytest.approx(worked, rel=1e-6)


def test_balanced_devices_switch_at_midswing():
    frame = pd.DataFrame([
        {"condition": "0p40V_m40C", "point": "tt", "geometry": geometry_name(edge.on_device), "ic_on": 0.5,
         "n_ut": N_UT, "vt0": 0.3, "is": 2e-6, "id_half": 1e-8} for edge in (INV8_RISE, INV8_FALL)])
    both = feat.DeviceTable(frame, ramp_drives(frame))
    ramp = feat.ramp_of(both, "0p40V_m40C", "tt", INV8_RISE, VDD)
    start = ramp.share[int(np.argmax(ramp.charge > 0))]
    assert start == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("level", [0.2, 0.5, 0.8])
def test_ramp_time_is_continuous_at_the_ramp_end(level):
    on, off = device(vt0=0.25, ic_on=0.3), device(vt0=0.35)
    ramp = feat.ramp_of(table(on, off), "0p40V_m40C", "tt", INV8_RISE, VDD)
    load = 50e-15
    duration = level * (load + INV8_RISE.c_int) * VDD / ramp.charge[-1]
    slew = 0.6 * duration
    inside, after = feat.ramp_time(ramp, INV8_RISE.c_int, VDD, [slew * 1.0001, slew * 0.9999], load, level)
    assert inside == pytest.approx(after, rel=1e-3)


def test_output_edges_come_in_order():
    ramp = feat.ramp_of(table(device(vt0=0.25, ic_on=0.3), device(vt0=0.35)), "0p40V_m40C", "tt", INV8_RISE, VDD)
    times = [float(feat.ramp_time(ramp, INV8_RISE.c_int, VDD, 80e-9, 30e-15, level)) for level in (0.2, 0.5, 0.8)]
    assert times[0] < times[1] < times[2]


def test_device_that_never_wins_is_refused():
    on, off = device(vt0=0.9, ic_on=1e-9, specific=1e-15), device(vt0=0.1, ic_on=5.0, specific=1e-3)
    with pytest.raises(feat.FeatureError, match="never wins"):
        feat.ramp_of(table(on, off), "0p40V_m40C", "tt", INV8_RISE, VDD)


# STAGES IN A CHAIN

def inner_stage(c_load=5e-15):
    return Stage("net6", INV8_RISE.off_device, INV8_RISE.on_device, 1, 1, 1, 1, c_load)


def test_chain_without_inner_stages_is_the_output_stage_alone():
    devices = table(device(vt0=0.25, ic_on=0.3), device(vt0=0.35))
    chain = feat.chain_of(devices, "0p40V_m40C", "tt", INV8_RISE, VDD)
    ramp = feat.ramp_of(devices, "0p40V_m40C", "tt", INV8_RISE, VDD)
    slew, load = np.array([2e-9, 80e-9]), 30e-15
    assert np.array_equal(feat.delay_estimate(chain, INV8_RISE.c_int, VDD, slew, load),
                          feat.ramp_time(ramp, INV8_RISE.c_int, VDD, slew, load))
    assert np.array_equal(feat.output_stage_input(chain, VDD, slew)[1], slew)


def test_an_instant_inner_stage_hands_on_a_step_at_the_input_midpoint():
    # The inner stage's devices are the output stage's in swapped roles, so one table serves both.
    # With equal devices its currents balance at half the input swing, and scaled up a million
    # times it turns the input ramp into a near step there, slew/1.2 after the ramp starts.
    on = off = device(vt0=0.3, ic_on=0.3)
    edge = replace(INV8_RISE, inner=(inner_stage(),))
    chain = feat.chain_of(table(on, off), "0p40V_m40C", "tt", edge, VDD)
    inner = chain.inner[0][0]
    fast = feat.Chain(((replace(inner, charges=(inner.charge * 1e6,), final=inner.final * 1e6), 5e-15),),
                      chain.output)
    slew, load = 60e-9, 30e-15
    start, gate_slew = feat.output_stage_input(fast, VDD, slew)
    assert gate_slew < 1e-3 * slew
    assert start == pytest.approx(slew / 1.2, rel=2e-3)
    step = feat.ramp_time(chain.output, INV8_RISE.c_int, VDD, 1e-15, load)
    assert feat.delay_estimate(fast, INV8_RISE.c_int, VDD, slew, load) == pytest.approx(slew / 1.2 + step, rel=2e-3)


def test_inner_stage_delays_and_softens_the_output():
    on, off = device(vt0=0.25, ic_on=0.3), device(vt0=0.35)
    devices = table(on, off)
    direct = feat.chain_of(devices, "0p40V_m40C", "tt", INV8_RISE, VDD)
    staged = feat.chain_of(devices, "0p40V_m40C", "tt", replace(INV8_RISE, inner=(inner_stage(20e-15),)), VDD)
    slew, load = 1e-10, 10e-15
    first = feat.delay_estimate(direct, INV8_RISE.c_int, VDD, slew, load)
    second = feat.delay_estimate(staged, INV8_RISE.c_int, VDD, slew, load)
    inner_delay = feat.ramp_time(staged.inner[0][0], 20e-15, VDD, slew, 0.0)
    assert second > first + 0.5 * inner_delay
    assert feat.output_stage_input(staged, VDD, slew)[1] > 10 * slew


# SLEW FEATURES

def test_first_stage_feature_uses_the_stage_the_input_drives():
    on, off = device(vt0=0.25, ic_on=0.3, specific=3e-6), device(vt0=0.35, ic_on=0.02, specific=1e-6)
    devices = table(on, off)
    slew, load = 4e-9, 20e-15
    single = feat.features(devices, "0p40V_m40C", "tt", INV8_RISE, slew, load)[0]
    names = feat.FEATURES
    assert single[names.index("log_first_slew_over_rc")] == 0.0
    wide = feat.features(devices, "0p40V_m40C", "tt", INV8_RISE, [slew, 100 * slew], [load, 10 * load])
    assert np.all(wide[:, names.index("log_first_slew_over_rc")] == 0.0)

    # the inner stage is pulled by the nmos (the output stage's device turned off) into 5 fF
    staged = feat.features(devices, "0p40V_m40C", "tt", replace(INV8_RISE, inner=(inner_stage(),)), slew, load)[0]
    by_hand = math.log(slew * 1e-6 * 0.02 / 5e-15)
    assert staged[names.index("log_first_slew_over_rc")] == pytest.approx(by_hand, rel=1e-12)
    assert staged[names.index("log_slew_over_rc")] == single[names.index("log_slew_over_rc")]
    output = math.log(slew * 3e-6 * 0.3 * INV8_RISE.fingers / (load + INV8_RISE.c_int))
    assert single[names.index("log_slew_over_rc")] == pytest.approx(output, rel=1e-12)


# AN INPUT EDGE OF SEVERAL WAVES

TAILED = Wave((0.0, 0.2, 0.5, 0.8, 0.95, 1.0), (0.0, 0.35, 0.85, 1.35, 1.9, 3.2))
SHORT = Wave((0.0, 0.2, 0.5, 0.8, 0.95, 1.0), (0.0, 0.3, 0.8, 1.3, 1.6, 1.8))


def stage_of(edge):
    on, off = device(vt0=0.25, ic_on=0.3), device(vt0=0.35)
    return feat.ramp_between(on, off, INV8_RISE, VDD, "test", edge)


def test_a_wave_of_the_edge_sets_the_time_at_its_own_slew():
    both = stage_of(Edge((10e-9, 40e-9), (TAILED, SHORT)))
    load = 20e-15
    for slew, wave in ((10e-9, TAILED), (40e-9, SHORT)):
        alone = stage_of(Edge((slew,), (wave,)))
        assert feat.ramp_time(both, INV8_RISE.c_int, VDD, slew, load) == pytest.approx(
            feat.ramp_time(alone, INV8_RISE.c_int, VDD, slew, load), rel=1e-12)


def test_between_two_waves_the_time_lies_between_theirs():
    both = stage_of(Edge((10e-9, 40e-9), (TAILED, SHORT)))
    tailed, short = stage_of(Edge((1.0,), (TAILED,))), stage_of(Edge((1.0,), (SHORT,)))
    slew, load = 25e-9, 20e-15
    times = sorted(float(feat.ramp_time(ramp, INV8_RISE.c_int, VDD, slew, load)) for ramp in (tailed, short))
    middle = float(feat.ramp_time(both, INV8_RISE.c_int, VDD, slew, load))
    assert times[0] < middle < times[1]
    assert middle == pytest.approx(0.5 * (times[0] + times[1]), rel=1e-12)


def test_outside_its_waves_the_nearest_wave_holds():
    both = stage_of(Edge((10e-9, 40e-9), (TAILED, SHORT)))
    for slew, wave in ((2e-9, TAILED), (200e-9, SHORT)):
        alone = stage_of(Edge((1.0,), (wave,)))
        assert feat.ramp_time(both, INV8_RISE.c_int, VDD, slew, 5e-15) == pytest.approx(
            feat.ramp_time(alone, INV8_RISE.c_int, VDD, slew, 5e-15), rel=1e-12)

