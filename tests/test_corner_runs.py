import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest
from inv8_edges import INV8_FALL, INV8_RISE

from egret.cells.train import BOX_CORNERS, CORNER_SET, corner_plan, corner_points, corner_unit, staged_cells
from egret.corners import Corner
from egret.model.build import corner_runs, least_points
from egret.report.transfer import corner_summary, run_score

TRAIN = {"slew_min_tau": 0.4, "slew_max_tau": 75.0, "load_min_ff": 0.8, "load_max_ff": 375.0}
CORNERS = [Corner("ss_0p40V_m40C", "ss", 0.4, -40.0), Corner("sf_0p40V_m40C", "sf", 0.4, -40.0)]
SPEEDS = {("0p40V_m40C", "ss"): 3.47e-7, ("0p40V_m40C", "sf"): 5.35e-8}


def flow(points=8, staged=12, corners=CORNERS):
    sections = {"train": TRAIN, "corner_runs": {"sobol_points": points, "staged_points": staged,
                                                "staged_below_vdd": 1.0, "sobol_seed": 6101, "most_failed": 3},
                "heldout": {"seed": 7331}}
    return SimpleNamespace(section=sections.__getitem__, corners=corners)


# CORNER RUNS

def test_corner_design_starts_with_the_box_corners():
    unit = corner_unit(flow(), 8)
    assert unit.shape == (4 + 8, 2)
    assert [tuple(row) for row in unit[:4]] == list(BOX_CORNERS)
    assert np.all((unit[4:] > 0.0) & (unit[4:] < 1.0))


def test_corner_plan_places_the_box_at_each_corners_own_tau():
    plan = corner_plan(flow(), [INV8_RISE, INV8_FALL], SPEEDS)
    assert len(plan) == 2 * 2 * 12
    assert {point.round for point in plan} == {CORNER_SET}
    for corner in CORNERS:
        tau = SPEEDS[(corner.condition.name, corner.process)]
        mine = [point for point in plan if point.process == corner.process and point.edge is INV8_RISE]
        assert [point.index for point in mine] == list(range(12))
        box = {(round(point.slew / tau, 9), round(point.load * 1e15, 9)) for point in mine[:4]}
        assert box == {(0.4, 0.8), (0.4, 375.0), (75.0, 0.8), (75.0, 375.0)}
        assert all(0.4 * tau < point.slew < 75 * tau and 0.8e-15 < point.load < 375e-15 for point in mine[4:])


def test_corner_design_is_a_prefix_of_the_longer_one():
    assert np.array_equal(corner_unit(flow(), 8), corner_unit(flow(), 16)[:12])


def staged_edge(edge):
    return replace(edge, cell="sg13g2_mux2_1", inner=(edge,))


@pytest.mark.parametrize("vdd, staged_count", [(0.4, 12), (0.999, 12), (1.0, 8), (1.2, 8)])
def test_cell_with_an_internal_stage_gets_the_denser_design_below_one_volt(vdd, staged_count):
    corner = Corner("ss_test", "ss", vdd, -40.0)
    edges = [INV8_RISE, staged_edge(INV8_FALL)]
    staged = staged_cells(edges)
    assert staged == {"sg13g2_mux2_1"}
    assert corner_points(flow(), corner, "sg13g2_mux2_1", staged) == staged_count
    assert corner_points(flow(), corner, INV8_RISE.cell, staged) == 8


@pytest.mark.parametrize("vdd, cell, least", [(0.4, "sg13g2_mux2_1", 4 + 12 - 3), (0.4, "sg13g2_inv_8", 4 + 8 - 3),
                                              (1.2, "sg13g2_mux2_1", 4 + 8 - 3)])
def test_least_count_follows_the_planned_design(vdd, cell, least):
    assert least_points(flow(), Corner("c", "ss", vdd, -40.0), cell, {"sg13g2_mux2_1"}) == least


def test_denser_design_extends_the_same_sequence():
    plan = corner_plan(flow(), [INV8_RISE, staged_edge(INV8_FALL)], SPEEDS)
    ss = [point for point in plan if point.process == "ss"]
    single = [(point.slew, point.load) for point in ss if point.edge is INV8_RISE]
    staged = [(point.slew, point.load) for point in ss if point.edge.cell == "sg13g2_mux2_1"]
    assert len(single) == 12 and len(staged) == 16 and staged[:12] == single


# TRANSFER AND SCORE REPORTS

def errors(rows):
    return pd.DataFrame(rows, columns=["corner", "edge_key", "kind", "figure", "gate", "slew_tau", "load",
                                       "error_pct", "ratio"])


def test_summary_by_hand():
    # a delay 4 % fast at a 2 ns point passes, a slew 6 % slow fails, so one arc edge of two is out
    frame = errors([
        ("ss", "a", "global", "delay", 0, 1.0, 1e-15, -4.0, 0.8),
        ("ss", "a", "global", "transition", 0, 1.0, 1e-15, 2.0, 0.4),
        ("ss", "b", "global", "delay", 0, 2.0, 2e-15, 1.0, 0.2),
        ("ss", "b", "global", "transition", 0, 2.0, 2e-15, 6.0, 1.2),
    ])
    row = corner_summary(frame).iloc[0]
    assert (row.points, row.edges_out, row.edges) == (2, 1, 2)
    assert row.worst_delay_pct == 4.0 and row.worst_slew_pct == 6.0 and row.median_pct == 3.0
    assert row.worst_at.startswith("b transition 2.00 tau 2 fF")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_in_both_orders(order):
    rows = [("ss", "a", "table", "transition", 0, 1.0, 1e-15, 5.2, 1.04),
            ("ss", "a", "table", "transition", 0, 3.0, 1e-15, -4.9, 0.98)][::order]
    row = corner_summary(errors(rows)).iloc[0]
    assert row.edges_out == 1 and row.worst_slew_pct == 5.2 and "1.00 tau" in row.worst_at


def test_summary_just_inside_the_bound_is_not_out():
    rows = [("ss", "a", "table", "delay", 0, 1.0, 1e-15, 4.99, 0.998)]
    assert corner_summary(errors(rows)).iloc[0].edges_out == 0


def test_score_refuses_the_gates_seed():
    with pytest.raises(ValueError, match="seed 7331 is the gate's own"):
        run_score(flow(), 7331, 4)


# CORNER RUNS OF A FIT

def corner_rows(indices, process="ss"):
    return pd.DataFrame({"round": [CORNER_SET] * len(indices), "process": [process] * len(indices),
                         "index": list(indices)})


def test_corner_runs_need_every_box_corner(tmp_path):
    rows = corner_rows(range(12))
    assert len(corner_runs(rows, CORNERS[0], "e", 12, tmp_path / "failed.csv")) == 12
    for missing in range(4):
        short = rows[rows["index"] != missing]
        with pytest.raises(ValueError, match=f"lacks box corner {missing} of ss_0p40V_m40C/e, see .*failed.csv"):
            corner_runs(short, CORNERS[0], "e", 4, tmp_path / "failed.csv")


def test_corner_runs_just_short_of_the_least_count(tmp_path):
    rows = pd.concat([corner_rows(range(12)), corner_rows(range(12), "sf"), corner_rows(range(12)).assign(round=0)])
    assert len(corner_runs(rows, CORNERS[0], "e", 12, tmp_path / "failed.csv")) == 12
    with pytest.raises(ValueError, match="holds 12 corner points for ss_0p40V_m40C/e, fewer than 13"):
        corner_runs(rows, CORNERS[0], "e", 13, tmp_path / "failed.csv")


def test_score_point_on_a_training_point_is_near_and_one_away_is_not(tmp_path):
    from egret.cells.transient import Point
    from egret.report.transfer import near_training

    tau = SPEEDS[("0p40V_m40C", "ss")]
    cells = tmp_path / "cells"
    cells.mkdir()
    pd.DataFrame([{"condition": "0p40V_m40C", "process": "ss", "cell": INV8_RISE.cell, "arc": INV8_RISE.arc,
                   "edge": INV8_RISE.edge, "slew": 2 * tau, "load": 10e-15}]).to_csv(cells / "train.csv", index=False)
    sections = {"liberty": {"slew_min_tau": 0.5, "slew_max_tau": 60.0, "load_min_ff": 1.0, "load_max_ff": 300.0}}
    near = near_training(SimpleNamespace(build=tmp_path, section=sections.__getitem__), 0.004)

    def at(slew, load, process="ss"):
        return Point("0p40V_m40C", 0.4, -40.0, process, INV8_RISE, slew, load, tau)

    step = math.exp(0.0039 * math.log(120.0))          # 0.0039 of the slew axis
    assert near(at(2 * tau, 10e-15)) and near(at(2 * tau * step, 10e-15))
    assert not near(at(2 * tau * step ** 1.1, 10e-15)) and not near(at(2 * tau, 10e-15, "sf"))
