from dataclasses import replace

import numpy as np
import pandas as pd
import pytest
from inv8_edges import INV8_FALL, INV8_RISE
from test_montecarlo import HELDOUT, TRAINING, flow_with
from test_sigma import write_speeds

from egret.corners import Corner
from egret.liberty.build import (LVF_TABLES, conditional_pins, corner_misses, greatest_table, lvf, sigma_tables,
                                 unconditional_sense, worst_row)
from egret.liberty.grid import bilinear
from egret.liberty.writer import Table
from egret.model.sigma import SigmaModels


def judged(ratios):
    return pd.DataFrame({"edge": ["rise", "fall"], "figure": ["transition", "delay"], "ratio": ratios,
                         "worst_pct": [r * 5 for r in ratios], "passed": [r <= 1 for r in ratios]})


@pytest.mark.parametrize("ratios, edge", [([1.21, 0.4], "rise"), ([0.4, 1.21], "fall")])
def test_worst_row_in_both_orders(ratios, edge):
    assert worst_row(judged(ratios)).edge == edge


def test_worst_row_refuses_empty_and_nan():
    empty = judged([0.4, 0.5]).iloc[0:0]
    with pytest.raises(ValueError, match="no judged figure"):
        worst_row(empty)
    with pytest.raises(ValueError, match="without a ratio"):
        worst_row(judged([float("nan"), 0.4]))


# CORNER LEFT OUT WHOLE

CORNER = "sf_0p40V_m40C"


def figures(edge, ratios):
    return [{"edge_key": edge.key, "edge": edge.edge, "gate": gate, "figure": figure, "ratio": ratio,
             "worst_pct": 5 * ratio, "worst_ps": 100 * ratio, "passed": ratio <= 1}
            for (gate, figure), ratio in zip([("random", "delay"), ("range", "transition")], ratios)]


def test_edge_just_inside_the_bound_is_written():
    judged = pd.DataFrame(figures(INV8_RISE, [0.999, 0.2]) + figures(INV8_FALL, [0.5, 0.9999]))
    assert corner_misses(CORNER, judged, [INV8_FALL, INV8_RISE]) == []


def test_one_miss_leaves_the_corner_out_and_names_the_edge():
    judged = pd.DataFrame(figures(INV8_RISE, [0.4, 1.2]) + figures(INV8_FALL, [0.5, 0.9]))
    rows = corner_misses(CORNER, judged, [INV8_FALL, INV8_RISE])
    assert [row["scope"] for row in rows] == ["corner", "edge"]
    whole, edge = rows
    assert (edge["cell"], edge["arc"], edge["edge"]) == ("sg13g2_inv_8", "A@-", "rise")
    assert edge["figure"] == "rise transition at a range point"
    assert edge["worst_pct"] == pytest.approx(6.0)
    assert whole["worst_pct"] == pytest.approx(6.0) and whole["cell"] == "*"


@pytest.mark.parametrize("rise, fall, worst", [([1.3, 0.2], [1.1, 0.2], "rise"), ([1.1, 0.2], [1.3, 0.2], "fall")])
def test_corner_row_carries_the_worst_miss_in_both_orders(rise, fall, worst):
    judged = pd.DataFrame(figures(INV8_RISE, rise) + figures(INV8_FALL, fall))
    rows = corner_misses(CORNER, judged, [INV8_FALL, INV8_RISE])
    assert len(rows) == 3
    assert rows[0]["worst_pct"] == pytest.approx(6.5)
    assert f"A@- {worst} delay" in rows[0]["figure"]


def test_unjudged_edge_raises():
    judged = pd.DataFrame(figures(INV8_RISE, [0.4, 0.2]))
    with pytest.raises(ValueError, match="sg13g2_inv_8/A@-/fall: not judged"):
        corner_misses(CORNER, judged, [INV8_FALL, INV8_RISE])


# UNCONDITIONAL ARC OF A PIN WITH SIDE STATES
XOR_A_B0 = replace(INV8_RISE, cell="sg13g2_xor2_1", side=(("B", 0),), sense="positive_unate", when="!B")
XOR_A_B1 = replace(INV8_RISE, cell="sg13g2_xor2_1", side=(("B", 1),), sense="negative_unate", when="B")


def test_conditional_pins_keep_only_pins_with_two_states():
    fall = replace(XOR_A_B0, edge="fall")
    pins = conditional_pins([INV8_RISE, INV8_FALL, XOR_A_B0, XOR_A_B1, fall])
    assert list(pins) == [("sg13g2_xor2_1", "A")]
    assert len(pins[("sg13g2_xor2_1", "A")]) == 3


@pytest.mark.parametrize("order", [(XOR_A_B0, XOR_A_B1), (XOR_A_B1, XOR_A_B0)])
def test_unconditional_sense(order):
    assert unconditional_sense(list(order)) == "non_unate"
    assert unconditional_sense([order[0], order[0]]) == order[0].sense


def state_table(index_1, index_2, corner_values):
    """A bilinear plane with a twist on its grid, so that no two corners are equal."""
    xs, ys = np.meshgrid(index_1, index_2, indexing="ij")
    a, b, c, d = corner_values
    u = (xs - index_1[0]) / (index_1[-1] - index_1[0])
    v = (ys - index_2[0]) / (index_2[-1] - index_2[0])
    values = a * (1 - u) * (1 - v) + b * u * (1 - v) + c * (1 - u) * v + d * u * v + 1e-12 * np.sin(7 * xs / xs.max())
    return Table(list(index_1), list(index_2), values)


FIRST = state_table([5e-12, 40e-12, 200e-12, 600e-12], [1e-15, 30e-15, 300e-15], (10e-12, 80e-12, 60e-12, 200e-12))
SECOND = state_table([5e-12, 90e-12, 600e-12], [1e-15, 8e-15, 120e-15, 300e-15], (25e-12, 60e-12, 75e-12, 190e-12))


@pytest.mark.parametrize("states", [(FIRST, SECOND), (SECOND, FIRST)])
def test_unconditional_table_lies_on_or_above_every_state(states):
    table = greatest_table(list(states))
    assert table.index_1 == [5e-12, 40e-12, 90e-12, 200e-12, 600e-12]
    assert table.index_2 == [1e-15, 8e-15, 30e-15, 120e-15, 300e-15]
    generator = np.random.default_rng(3)
    slews = np.concatenate([[5e-12, 600e-12, 450e-12], 5e-12 + 595e-12 * generator.random(200)])
    loads = np.concatenate([[1e-15, 300e-15, 250e-15], 1e-15 + 299e-15 * generator.random(200)])
    written = bilinear(table.index_1, table.index_2, table.values, slews, loads)
    each = [bilinear(state.index_1, state.index_2, state.values, slews, loads) for state in states]

    # at or above both states everywhere, and equal to the greater at every index point
    assert np.all(written >= np.max(each, axis=0) * (1 - 1e-12))      # rounding of the weights only
    nodes = np.meshgrid(table.index_1, table.index_2, indexing="ij")
    greatest = np.max([bilinear(state.index_1, state.index_2, state.values, *nodes) for state in states], axis=0)
    assert np.array_equal(table.values, greatest)

    # FIRST is the greater at (600 ps, 300 fF) and SECOND at (5 ps, 1 fF)
    assert written[1] == pytest.approx(FIRST.values[-1, -1], rel=1e-12, abs=0)
    assert written[0] == pytest.approx(SECOND.values[0, 0], rel=1e-12, abs=0)


# SIGMA OF A CORNER

SF_CORNER = Corner("sf_0p40V_m40C", "sf", 0.4, -40.0)


@pytest.fixture
def sigma_flow(kit, tmp_path):
    """A build whose sigma model is trained at sf, 0.40 V, -40 C alone, and held out there."""
    (tmp_path / "build" / "models").mkdir(parents=True)
    SigmaModels({("sf", "0p40V_m40C", edge.key, "delay", "output"): 1.0 for edge in (INV8_RISE, INV8_FALL)}) \
        .save(tmp_path / "build" / "models" / "sigma.csv")
    write_speeds(tmp_path / "build", {("0p40V_m40C", "sf"): 2e-11})
    return flow_with(kit, [HELDOUT], root=tmp_path)


# Neither another process at the trained condition nor the trained process elsewhere gets sigma
@pytest.mark.parametrize("corner", [Corner("ss_0p40V_m40C", "ss", 0.4, -40.0),
                                    Corner("sf_0p40V_25C", "sf", 0.4, 25.0)])
def test_untrained_corner_has_no_lvf(sigma_flow, corner):
    sigmas, ratios = sigma_tables(sigma_flow, corner, [INV8_RISE, INV8_FALL], {}, None)
    assert sigmas == {INV8_RISE.key: {}, INV8_FALL.key: {}} and ratios == []
    assert lvf(sigmas[INV8_RISE.key], sigmas[INV8_FALL.key]) is None


def test_trained_corner_without_a_heldout_set_has_no_lvf(sigma_flow):
    sigma_flow.settings["profile"]["ci"]["montecarlo"] = [TRAINING]
    sigmas, ratios = sigma_tables(sigma_flow, SF_CORNER, [INV8_RISE, INV8_FALL], {}, None)
    assert sigmas == {INV8_RISE.key: {}, INV8_FALL.key: {}} and ratios == []


# sigma/mu 0.1 at the faster input and 0.2 at the slower, and the reverse
@pytest.mark.parametrize("fast, slow", [(0.1, 0.2), (0.2, 0.1)])
def test_trained_corner_has_the_delay_sigma_alone(sigma_flow, monkeypatch, fast, slow):
    import egret.liberty.build as build
    spreads = {1e-11: np.sqrt(np.log1p(fast ** 2)), 4e-11: np.sqrt(np.log1p(slow ** 2))}
    monkeypatch.setattr(build.EdgeModel, "load", classmethod(lambda cls, path: None))
    monkeypatch.setattr(build, "model_spreads", lambda model, devices, coefficients, process, edge, slews, loads,
                        corner: {"delay": {"output": np.vectorize(spreads.get)(slews)}})
    nominal = Table([1e-11, 4e-11], [1e-15, 3e-15, 9e-15], np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 7.0]]) * 1e-11)
    tables = {edge.key: {"delay": nominal} for edge in (INV8_RISE, INV8_FALL)}
    sigmas, ratios = sigma_tables(sigma_flow, SF_CORNER, [INV8_RISE, INV8_FALL], tables, None)
    assert {key: list(figures) for key, figures in sigmas.items()} == {INV8_RISE.key: ["delay"],
                                                                        INV8_FALL.key: ["delay"]}
    expected = np.array([[fast] * 3, [slow] * 3]) * nominal.values
    assert np.allclose(sigmas[INV8_FALL.key]["delay"].values, expected, rtol=1e-12, atol=0)
    assert [(row["edge_key"], row["figure"]) for row in ratios] == [(INV8_RISE.key, "delay"), (INV8_FALL.key, "delay")]
    assert (ratios[0]["least"], ratios[0]["greatest"]) == (pytest.approx(0.1), pytest.approx(0.2))
    assert ratios[0]["spread_factor"] == pytest.approx(2.0)


# Twice the spread at 1 fF, falling to none of it at 9 fF, so at 3 fF the shape lies halfway in ln(load)
def test_sigma_shape_follows_the_load(sigma_flow, monkeypatch):
    import egret.liberty.build as build
    spread = np.sqrt(np.log1p(0.1 ** 2))
    scales = {("sf", "0p40V_m40C", edge.key, "delay", "output"): 1.0 for edge in (INV8_RISE, INV8_FALL)}
    shapes = {("sf", "0p40V_m40C", edge.key, "delay"): ((0.0, np.log(9.0)), (np.log(2.0), 0.0))
              for edge in (INV8_RISE, INV8_FALL)}
    SigmaModels(scales, shapes).save(sigma_flow.build / "models" / "sigma.csv")
    monkeypatch.setattr(build.EdgeModel, "load", classmethod(lambda cls, path: None))
    monkeypatch.setattr(build, "model_spreads", lambda model, devices, coefficients, process, edge, slews, loads,
                        corner: {"delay": {"output": np.full(slews.shape, spread)}})
    nominal = Table([1e-11, 4e-11], [1e-15, 3e-15, 9e-15], np.ones((2, 3)) * 1e-11)
    tables = {edge.key: {"delay": nominal} for edge in (INV8_RISE, INV8_FALL)}
    sigmas, _ = sigma_tables(sigma_flow, SF_CORNER, [INV8_RISE, INV8_FALL], tables, None)
    row = np.sqrt(np.expm1((spread * np.array([2.0, np.sqrt(2.0), 1.0])) ** 2)) * 1e-11
    assert np.allclose(sigmas[INV8_RISE.key]["delay"].values, [row, row], rtol=1e-6, atol=0)

    # a held-out miss at the corner withholds every table
    withheld, ratios = sigma_tables(sigma_flow, SF_CORNER, [INV8_RISE, INV8_FALL], tables, None, withheld=True)
    assert withheld == {INV8_RISE.key: {}, INV8_FALL.key: {}} and ratios == []


def test_lvf_writes_the_delay_sigma_alone():
    delay, slew = Table([1e-11], [1e-15], np.array([[2e-12]])), Table([1e-11], [1e-15], np.array([[3e-12]]))
    assert lvf({"delay": delay, "transition": slew}, {"delay": delay}) == {LVF_TABLES[("rise", "delay")]: delay,
                                                                           LVF_TABLES[("fall", "delay")]: delay}
    assert (LVF_TABLES[("rise", "delay")], LVF_TABLES[("fall", "delay")]) == ("ocv_sigma_cell_rise",
                                                                              "ocv_sigma_cell_fall")
