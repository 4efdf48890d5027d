from collections import Counter
from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from inv8_edges import INV8_FALL, INV8_RISE

from egret.cells.gate import (GateError, check_review_names, gate_plan, moves, near_points, range_draw,
                              read_review_points, review_edges, table_range, too_close)
from egret.cells.transient import Point
from egret.corners import Corner
from egret.cells.drive import RAMP_DRIVE

REVIEW = Path(__file__).resolve().parent / "cases" / "review_points.csv"
SS = Corner("ss_0p40V_m40C", "ss", 0.40, -40.0)
SF = Corner("sf_0p40V_m40C", "sf", 0.40, -40.0)
TAU = {("0p40V_m40C", "ss"): 347e-9, ("0p40V_m40C", "sf"): 53.5e-9}
HEADER = "corner,cell,pin,edge,figure,slew_ns,load_pf\n"


class Flow:
    corners = [SS, SF]
    settings = {"heldout": {"points": 8, "seed": 7331}, "check": {"gate_distance": 0.002},
                "liberty": {"slew_min_tau": 0.5, "slew_max_tau": 60.0, "load_min_ff": 1.0, "load_max_ff": 300.0}}

    def section(self, name):
        return self.settings[name]


def review_file(tmp_path, text):
    path = tmp_path / "review_points.csv"
    path.write_text(text)
    return path


# REVIEW POINTS

def test_committed_review_points_in_seconds_and_farads():
    review = read_review_points(REVIEW)
    assert len(review) == 514
    assert review[review.line != ""].line.value_counts().tolist() == [12] * 42
    assert review.slew.notna().sum() == 10 and review.slew_tau.notna().sum() == 504
    first = review.iloc[0]
    assert (first.corner, first.cell, first.pin, first.edge) == ("ss_0p40V_m40C", "sg13g2_inv_8", "A", "fall")
    assert first.slew == pytest.approx(4235.15e-9, rel=1e-12)
    assert first.load == pytest.approx(0.1078e-12, rel=1e-12)


def test_missing_review_points_fail(tmp_path):
    with pytest.raises(GateError, match="review_points.csv: review points missing"):
        read_review_points(tmp_path / "review_points.csv")


@pytest.mark.parametrize("text, match", [
    ("", "No columns|no review point"),
    (HEADER, "no review point"),
    ("corner,cell,pin,edge,figure,slew_ns\nss_0p40V_m40C,sg13g2_inv_8,A,fall,delay,4.0\n", "no column load_pf"),
    (HEADER + "ss_0p40V_m40C,sg13g2_inv_8,A,fall,delay,4.0,ten\n", "load_pf 'ten' is not a number"),
    (HEADER + "ss_0p40V_m40C,sg13g2_inv_8,A,fall,delay,-4.0,0.1\n", "slew_ns -4.0 is not positive"),
    (HEADER + "ss_0p40V_m40C,sg13g2_inv_8,A,down,delay,4.0,0.1\n", "edge must be rise or fall"),
    (HEADER + "ss_0p40V_m40C,,A,fall,delay,4.0,0.1\n", "empty corner, cell or pin")])
def test_garbled_review_points_fail(tmp_path, text, match):
    with pytest.raises(GateError, match=match):
        read_review_points(review_file(tmp_path, text))


@pytest.mark.parametrize("slews", [",", "4.0,2.0"])
def test_review_point_needs_its_slew_once(tmp_path, slews):
    text = "corner,cell,pin,edge,figure,slew_ns,slew_tau,load_pf\n" + f"ss_0p40V_m40C,sg13g2_inv_8,A,fall,delay,{slews},0.1\n"
    with pytest.raises(GateError, match=":2: give the slew once, in slew_ns or in slew_tau"):
        read_review_points(review_file(tmp_path, text))


def test_review_point_in_tau_lands_on_the_table_edge(tmp_path):
    text = ("corner,cell,pin,edge,figure,slew_ns,slew_tau,load_pf\n" + "ss_0p40V_m40C,sg13g2_inv_8,A,rise,delay,,60,0.01\n"
            + "ss_0p40V_m40C,sg13g2_inv_8,A,rise,delay,,60.001,0.01\n")
    review = read_review_points(review_file(tmp_path, text))
    points = [point for point in gate_plan(Flow(), [INV8_RISE], TAU, review.iloc[:1], []) if point.round == 2]
    assert [point.slew for point in points] == [table_range(Flow(), SS_TAU)[1]]
    with pytest.raises(GateError, match="review point 2: .* lies outside the table range of ss_0p40V_m40C"):
        gate_plan(Flow(), [INV8_RISE], TAU, review, [])


def test_line_that_changes_its_load_fails(tmp_path):
    text = (HEADER.strip() + ",line\n" + "ss_0p40V_m40C,sg13g2_inv_8,A,fall,delay,4.0,0.1,a\n"
            + "ss_0p40V_m40C,sg13g2_inv_8,A,fall,delay,8.0,0.1,a\n" + "ss_0p40V_m40C,sg13g2_inv_8,A,fall,delay,8.0,0.2,a\n")
    with pytest.raises(GateError, match="line 'a' changes its corner, cell, pin, edge or load"):
        read_review_points(review_file(tmp_path, text))
    assert len(read_review_points(review_file(tmp_path, text.replace("0.2,a", "0.1,a")))) == 3


def test_review_point_without_an_arc_edge_fails(tmp_path):
    review = read_review_points(review_file(tmp_path, HEADER + "sf_0p40V_m40C,sg13g2_inv_8,B,rise,delay,80,0.2\n"))
    with pytest.raises(GateError, match="review point 1: no arc edge sg13g2_inv_8 B rise"):
        review_edges(review, [INV8_FALL, INV8_RISE], [SS, SF])


# GATE PLAN

def plan(trained=()):
    review = read_review_points(REVIEW)
    return gate_plan(Flow(), [INV8_FALL, INV8_RISE], TAU, review, list(trained))


def test_range_corners_are_the_table_corners():
    corners = [point for point in plan() if point.round == 1]
    assert len(corners) == 2 * 2 * 4
    sf_rise = sorted((point.slew, point.load) for point in corners
                     if point.process == "sf" and point.edge == INV8_RISE)
    wanted = [(0.5 * 53.5e-9, 1e-15), (0.5 * 53.5e-9, 300e-15), (60 * 53.5e-9, 1e-15), (60 * 53.5e-9, 300e-15)]
    assert np.ravel(sf_rise) == pytest.approx(np.ravel(wanted), rel=1e-12)


def test_random_points_inside_the_range_and_seeded():
    first, second = plan(), plan()
    random = [point for point in first if point.round == 0]
    assert len(random) == 2 * 2 * 8
    for point in random:
        assert 0.5 * point.tau < point.slew < 60 * point.tau
        assert 1e-15 < point.load < 300e-15
    assert [(point.slew, point.load) for point in first] == [(point.slew, point.load) for point in second]


def test_review_points_go_to_their_own_corner_and_edge():
    review = [point for point in plan() if point.round == 2]
    assert sorted((point.process, point.edge.edge, point.index) for point in review) == [
        ("sf", "rise", 3), ("ss", "fall", 0), ("ss", "fall", 1)]
    sf = next(point for point in review if point.process == "sf")
    assert (sf.slew, sf.load) == pytest.approx((79.1184e-9, 0.1938e-12), rel=1e-12)


# GATE POINTS AGAINST TRAINING POINTS

def scaled_flow():
    return Flow()


@pytest.mark.parametrize("offset, near", [(0.0019, True), (0.0021, False), (-0.0019, True), (-0.0021, False)])
def test_gate_point_near_a_training_point(offset, near):
    tau = TAU[("0p40V_m40C", "ss")]
    span = np.log(120.0)
    gate_slew = 60 * tau
    trained_slew = gate_slew * np.exp(offset * span)
    gate = pd.DataFrame([{"condition": "0p40V_m40C", "process": "ss", "edge_key": INV8_RISE.key, "round": 1,
                          "index": 2, "slew": gate_slew, "load": 1e-15}])
    training = pd.DataFrame([
        {"condition": "0p40V_m40C", "process": "ss", "edge_key": INV8_RISE.key, "slew": trained_slew, "load": 1e-15},
        {"condition": "0p40V_m40C", "process": "ss", "edge_key": INV8_RISE.key, "slew": tau, "load": 30e-15}])
    found = too_close(gate, training, TAU, scaled_flow(), 0.002)
    assert len(found) == int(near)
    if near:
        row = found.iloc[0]
        assert (row.gate, row["index"]) == ("range", 2)
        assert row.distance == pytest.approx(abs(offset), rel=1e-6)


def test_training_point_of_another_process_or_edge_is_not_near():
    tau = TAU[("0p40V_m40C", "ss")]
    gate = pd.DataFrame([{"condition": "0p40V_m40C", "process": "ss", "edge_key": INV8_RISE.key, "round": 1,
                          "index": 0, "slew": 0.5 * tau, "load": 1e-15}])
    training = pd.DataFrame([
        {"condition": "0p40V_m40C", "process": "tt", "edge_key": INV8_RISE.key, "slew": 0.5 * tau, "load": 1e-15},
        {"condition": "0p40V_m40C", "process": "ss", "edge_key": INV8_FALL.key, "slew": 0.5 * tau, "load": 1e-15}])
    assert too_close(gate, training, TAU, scaled_flow(), 0.002).empty
    same = pd.concat([training, pd.DataFrame([dict(training.iloc[1], edge_key=INV8_RISE.key)])])
    assert len(too_close(gate, same, TAU, scaled_flow(), 0.002)) == 1


def test_other_cell_edge_is_matched_by_cell_pin_and_edge():
    other = replace(INV8_RISE, cell="sg13g2_nand3_1", pin="B")
    review = read_review_points(REVIEW)
    matched = review_edges(review[review.cell == "sg13g2_inv_8"], [INV8_FALL, INV8_RISE, other], [SS, SF])
    assert sorted(number for number, _, _ in matched) == [0, 1, 3]


# MISSPELT OR MISPLACED REVIEW POINTS

CORNERS = {"typ_1p20V_25C", "ss_0p40V_m40C", "sf_0p40V_m40C"}
CELLS = {"sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_nor2b_1"}


def test_committed_review_points_name_known_corners_and_cells():
    check_review_names(read_review_points(REVIEW), CORNERS, CELLS)


@pytest.mark.parametrize("corner, cell, match", [("ss_0p40V_m40c", "sg13g2_inv_8", "unknown corner 'ss_0p40V_m40c'"),
                                                 ("ss_0p40V_m40C", "sg13g2_inv_8_", "unknown cell 'sg13g2_inv_8_'")])
def test_misspelt_review_point_fails(tmp_path, corner, cell, match):
    review = read_review_points(review_file(tmp_path, HEADER + f"{corner},{cell},A,fall,delay,4000,0.1\n"))
    with pytest.raises(GateError, match=f"review point 1: {match}"):
        check_review_names(review, CORNERS, CELLS)


@pytest.mark.parametrize("slew_ns, load_pf", [(60 * 347 * 1.001, 0.1), (0.5 * 347 * 0.999, 0.1), (4000, 0.301),
                                              (4000, 0.000999)])
def test_review_point_outside_the_table_range_fails(tmp_path, slew_ns, load_pf):
    review = read_review_points(review_file(tmp_path, HEADER + f"ss_0p40V_m40C,sg13g2_inv_8,A,fall,delay,"
                                                               f"{slew_ns},{load_pf}\n"))
    with pytest.raises(GateError, match="review point 1: .* lies outside the table range of ss_0p40V_m40C"):
        gate_plan(Flow(), [INV8_FALL, INV8_RISE], TAU, review, [])


# GATE POINTS KEPT AWAY FROM TRAINING POINTS

SS_TAU = TAU[("0p40V_m40C", "ss")]
SLEW_SPAN = np.log(120.0)


def trained_at(slew, load, edge=INV8_RISE, process="ss"):
    return Point("0p40V_m40C", 0.4, -40.0, process, edge, slew, load, SS_TAU if process == "ss" else 53.5e-9, 1, 0, drive=RAMP_DRIVE)


def first_random(points, edge=INV8_RISE, process="ss"):
    return [point for point in points if point.round == 0 and point.edge == edge and point.process == process]


def test_random_set_is_the_head_of_its_stream():
    flow = Flow()
    generator = np.random.default_rng([7331, 0, 1])
    wanted = range_draw(generator, 8, table_range(flow, SS_TAU))
    assert [(point.slew, point.load) for point in first_random(plan())] == wanted


@pytest.mark.parametrize("offset, redrawn", [(0.0039, True), (0.0041, False), (-0.0039, True), (-0.0041, False)])
def test_random_point_within_twice_the_distance_is_redrawn(offset, redrawn):
    before = first_random(plan())
    target = before[2]
    trained = trained_at(target.slew * np.exp(offset * SLEW_SPAN), target.load)
    after = first_random(plan([trained]))
    assert len(after) == 8
    kept = [(point.slew, point.load) for point in after]
    assert moves(plan([trained]), plan()) == Counter(random=int(redrawn), review=0)
    if redrawn:
        # the point is replaced by the ninth draw of its own stream and the others stay in place
        generator = np.random.default_rng([7331, 0, 1])
        ninth = range_draw(generator, 9, table_range(Flow(), SS_TAU))[8]
        assert (target.slew, target.load) not in kept
        assert kept == [(point.slew, point.load) for point in before if point is not target] + [ninth]
    else:
        assert kept == [(point.slew, point.load) for point in before]
    # no other arc edge or process point moves
    assert [(p.slew, p.load) for p in first_random(plan([trained]), INV8_FALL)] == \
        [(p.slew, p.load) for p in first_random(plan(), INV8_FALL)]


def test_training_point_of_another_group_moves_no_gate_point():
    target = first_random(plan())[0]
    others = [trained_at(target.slew, target.load, INV8_FALL), trained_at(target.slew, target.load, process="sf")]
    assert [(p.slew, p.load) for p in plan(others)] == [(p.slew, p.load) for p in plan()]


def test_review_point_moves_along_its_line_just_past_twice_the_distance():
    # a training point 0.0003 above the review point on the slew axis, so moves of 0.002 up, 0.002 down and
    # 0.004 up stay within 0.004 of it and 0.004 down is the first that clears it
    review = [point for point in plan() if point.round == 2 and point.process == "ss"][0]
    trained = trained_at(review.slew * np.exp(0.0003 * SLEW_SPAN), review.load, review.edge)
    moved = [point for point in plan([trained]) if point.round == 2 and point.process == "ss"][0]
    assert moved.load == review.load
    assert np.log(moved.slew / review.slew) / SLEW_SPAN == pytest.approx(-0.004, abs=1e-9)
    assert moves(plan([trained]), plan()) == Counter(random=0, review=1)
    clear = trained_at(review.slew * np.exp(0.0041 * SLEW_SPAN), review.load, review.edge)
    assert [point for point in plan([clear]) if point.round == 2 and point.process == "ss"][0].slew == review.slew


def test_range_corner_next_to_a_training_point_fails():
    trained = trained_at(60 * SS_TAU * np.exp(-0.0039 * SLEW_SPAN), 300e-15)
    with pytest.raises(GateError, match=f"ss_0p40V_m40C/{INV8_RISE.key}: a training point lies within 0.004 of the range corner"):
        plan([trained])


def test_near_points_just_inside_and_outside():
    near = near_points([trained_at(60 * SS_TAU, 300e-15)], Flow(), 0.004)
    assert near("0p40V_m40C", "ss", INV8_RISE.key, 60 * SS_TAU * np.exp(-0.0039 * SLEW_SPAN), 300e-15, SS_TAU)
    assert not near("0p40V_m40C", "ss", INV8_RISE.key, 60 * SS_TAU * np.exp(-0.0041 * SLEW_SPAN), 300e-15, SS_TAU)
    assert not near("0p40V_m40C", "tt", INV8_RISE.key, 60 * SS_TAU, 300e-15, SS_TAU)


def test_gate_that_cannot_clear_the_training_points_stops():
    from egret.cells.gate import along_line, clear_draw
    limits = table_range(Flow(), SS_TAU)
    with pytest.raises(GateError, match="100 redraws left fewer than 8 random gate points clear"):
        clear_draw(np.random.default_rng(1), 8, limits, lambda slew, load: True)
    with pytest.raises(GateError, match="no slew within 50 moves of"):
        along_line(10 * SS_TAU, 1e-14, limits, lambda slew, load: True, 0.004)
    assert len(clear_draw(np.random.default_rng(1), 8, limits, lambda slew, load: False)) == 8
