from dataclasses import replace
from pathlib import Path

import pandas as pd
import pytest

from egret.cells.montecarlo import (SET_COUNT, SET_STRIDE, MonteCarloError, all_seeds, copy_plan, copy_rows,
                                    judge_copies, measured_rows, read_sets, slowest_edges)
from egret.cells.transient import Measured, Point
from egret.config import ConfigError, Flow, load_flow
from egret.corners import Corner
from inv8_edges import INV8_FALL, INV8_RISE

ROOT = Path(__file__).resolve().parents[1]
CORNERS = [Corner("sf_0p40V_m40C", "sf", 0.4, -40.0)]


@pytest.fixture(scope="module")
def flow():
    return load_flow(ROOT, "ci")


def flow_with(kit, sets):
    settings = {"build": "build", "profile": {"ci": {"montecarlo": sets}},
                "montecarlo": {"seed_base": 100, "development_sets": [11]}}
    return Flow(ROOT, "ci", settings, CORNERS, kit)


TRAINING = {"set": 1, "role": "training", "process": "tt", "vdd": 0.4, "temp": -40.0, "samples": 50}
HELDOUT = {"set": 21, "role": "heldout", "corner": "sf_0p40V_m40C", "edges": "slowest", "samples": 200,
           "bound_pct": 35.0}


# SEEDS

def test_no_heldout_seed_is_a_training_seed(flow):
    base = int(flow.section("montecarlo")["seed_base"])
    training, heldout = set(), set()
    for profile in ("ci", "release"):
        sets = read_sets(flow, profile)
        training |= all_seeds(sets, base, "training")
        heldout |= all_seeds(sets, base, "heldout")
        assert any(item.role == "heldout" for item in sets)
    assert training and heldout
    assert not training & heldout

    # nor a seed of the sets run while the sigma model was chosen, or of the hand cross-check
    development = {base + SET_STRIDE * number + sample for number in flow.section("montecarlo")["development_sets"]
                   for sample in range(SET_STRIDE)}
    assert not heldout & development
    from test_sigma_cross import SAMPLES, SEED_BASE
    assert SEED_BASE >= base + SET_COUNT * SET_STRIDE
    assert not (training | heldout) & set(range(SEED_BASE, SEED_BASE + SAMPLES))


def test_profiles_as_planned(flow):
    ci = read_sets(flow, "ci")
    assert [(item.role, item.process, item.condition.name, item.samples) for item in ci if item.role == "training"] \
        == [("training", "tt", "0p40V_m40C", 50), ("training", "tt", "1p20V_25C", 50)]
    heldout = [item for item in ci if item.role == "heldout"]
    assert [(item.corner, item.samples, item.edges, item.bound_pct) for item in heldout] \
        == [("sf_0p40V_m40C", 200, "slowest", 35.0)]
    release = read_sets(flow, "release")
    assert sorted((item.process, item.condition and item.condition.name) for item in release
                  if item.role == "training") \
        == sorted([("tt", "0p40V_m40C"), ("tt", "0p40V_25C"), ("tt", "0p60V_125C"), ("ss", "0p60V_25C")])
    assert {item.samples for item in release} == {200}
    assert {(item.corner, item.bound_pct) for item in release if item.role == "heldout"} \
        == {("sf_0p40V_m40C", 20.0), ("fs_0p60V_125C", 20.0)}
    assert {item.number for item in release if item.role == "heldout"} == {21, 22}


def test_seed_formula(kit):
    item = read_sets(flow_with(kit, [TRAINING, HELDOUT]))[1]
    assert item.seed(100, 7) == 100 + 21 * SET_STRIDE + 7
    assert item.point(100, 7).seed == item.seed(100, 7)
    assert item.point(100, 7).section == "mos_sf_mismatch"


@pytest.mark.parametrize("change, message", [
    ({"samples": SET_STRIDE}, "must be 2 to"),
    ({"samples": 1}, "must be 2 to"),
    ({"role": "trained"}, "neither training nor heldout"),
    ({"process": "nokit"}, "unknown process"),
    ({"set": -1}, "run from 0 to 49"),
    ({"set": SET_COUNT}, "run from 0 to 49"),
])
def test_bad_training_set(kit, change, message):
    with pytest.raises(ConfigError, match=message):
        read_sets(flow_with(kit, [dict(TRAINING, **change), HELDOUT]))


def test_set_without_samples(kit):
    entry = {key: value for key, value in TRAINING.items() if key != "samples"}
    with pytest.raises(ConfigError, match="no 'samples'"):
        read_sets(flow_with(kit, [entry]))


def test_development_set_is_no_heldout_set(kit):
    with pytest.raises(ConfigError, match="no held-out set"):
        read_sets(flow_with(kit, [TRAINING, dict(HELDOUT, set=11)]))


@pytest.mark.parametrize("key", ["corner", "bound_pct"])
def test_heldout_set_without_a_key(kit, key):
    entry = {name: value for name, value in HELDOUT.items() if name != key}
    with pytest.raises(ConfigError, match=f"no '{key}'"):
        read_sets(flow_with(kit, [TRAINING, entry]))


def test_repeated_set_number(kit):
    with pytest.raises(ConfigError, match="repeats a Monte Carlo set"):
        read_sets(flow_with(kit, [TRAINING, dict(HELDOUT, set=1)]))


def test_heldout_corner_outside_the_limits(kit):
    with pytest.raises(ConfigError, match="not in the profile's limits"):
        read_sets(flow_with(kit, [TRAINING, dict(HELDOUT, corner="fs_0p60V_125C")]))


def test_heldout_edges_word(kit):
    with pytest.raises(ConfigError, match="neither all nor slowest"):
        read_sets(flow_with(kit, [TRAINING, dict(HELDOUT, edges="fastest")]))


def test_profile_without_sets(kit):
    with pytest.raises(ConfigError, match="no \\[\\[profile.ci.montecarlo\\]\\]"):
        read_sets(flow_with(kit, []))


# SLOWEST ARC EDGE OF EACH CELL

NAND_A = replace(INV8_FALL, cell="sg13g2_nand3_1", side=(("B", 1), ("C", 1)))
NAND_B = replace(NAND_A, pin="B", side=(("A", 1), ("C", 1)))


def nominal(delays):
    return pd.DataFrame([{"cell": edge.cell, "arc": edge.arc, "edge": edge.edge, "delay": delay}
                         for edge, delay in delays])


@pytest.mark.parametrize("first, second", [(2.0e-9, 1.0e-9), (1.0e-9, 2.0e-9)])
def test_slowest_either_order(first, second):
    chosen = slowest_edges(nominal([(INV8_RISE, first), (INV8_FALL, second)]), [INV8_RISE, INV8_FALL], 0.5)
    assert chosen == [INV8_RISE if first > second else INV8_FALL]


def test_band_keeps_a_near_tie_and_drops_one_just_past_it():
    edges = [INV8_RISE, INV8_FALL, NAND_A, NAND_B]
    chosen = slowest_edges(nominal([(INV8_RISE, 1.0e-9), (INV8_FALL, 0.9951e-9), (NAND_A, 1.0e-9),
                                    (NAND_B, 0.9949e-9)]), edges, 0.5)
    assert chosen == [INV8_RISE, INV8_FALL, NAND_A]


def test_slowest_without_a_nominal_delay():
    with pytest.raises(MonteCarloError, match="no nominal delay"):
        slowest_edges(nominal([(INV8_RISE, 1e-9)]), [INV8_RISE, INV8_FALL], 0.5)


def test_slowest_that_is_not_positive():
    with pytest.raises(MonteCarloError, match="not positive"):
        slowest_edges(nominal([(INV8_RISE, -1e-9), (INV8_FALL, float("nan"))]), [INV8_RISE, INV8_FALL], 0.5)


# A FAILED SAMPLE STOPS THE STEP

def test_failed_sample_is_never_dropped(kit):
    item = read_sets(flow_with(kit, [TRAINING]))[0]
    process = item.point(100, 3)
    point = Point("0p40V_m40C", 0.4, -40.0, process.name, INV8_RISE, 40e-9, 10e-15, 20e-9, 3, 3)
    good = Measured(point, delay=1e-8, transition=2e-8)
    bad = Measured(replace(point, index=4), failure="output at 0.2 V at the window end", deck="deck.sp")
    rows = measured_rows(item, [good], {process.name: process})
    assert rows[0]["seed"] == process.seed and rows[0]["delay"] == 1e-8
    with pytest.raises(MonteCarloError, match="1 measurements failed.*sample 4"):
        measured_rows(item, [good, bad], {process.name: process})


# HELD-OUT SAMPLES AS COPIES OF THE CELL

def test_copy_plan_ends_on_a_short_deck(kit):
    item = read_sets(flow_with(kit, [dict(HELDOUT, samples=25)]))[0]
    assert copy_plan(item, 10) == [(0, 10), (10, 10), (20, 5)]
    assert copy_plan(item, 25) == [(0, 25)]
    with pytest.raises(MonteCarloError, match="0 copies"):
        copy_plan(item, 0)


def copy_record(copy, **changes):
    record = {"point": 0.0, "copy": float(copy), "stop": 1e-6, "reached": 1e-6, "tin": 55e-9, "tout": 97e-9,
              "ta": 83e-9, "tb": 115e-9, "q": -8.3e-14, "i0": -3.6e-12, "iend": -4.1e-12, "vend": 0.0}
    record.update(changes)
    return record


def test_copy_without_its_line_stops_the_step(kit):
    item = read_sets(flow_with(kit, [HELDOUT]))[0]
    point = Point("0p40V_m40C", 0.4, -40.0, "set21s030", INV8_FALL, 40e-9, 10e-15, 20e-9, 3, 30)
    judged = judge_copies([copy_record(0), copy_record(2, tout=99e-9)], [point], 3, Path("deck.sp"))
    assert [copy for copy, _ in judged] == [0, 1, 2]
    assert judged[1][1].failure == "no completion line"
    assert judged[2][1].delay == pytest.approx(44e-9)
    with pytest.raises(MonteCarloError, match="1 measurements failed.*sample 31"):
        copy_rows(item, judged, 30, 61030)
    rows = copy_rows(item, [judged[0], judged[2]], 30, 61030)
    assert [(row["sample"], row["seed"], row["copy"]) for row in rows] == [(30, 61030, 0), (32, 61030, 2)]
