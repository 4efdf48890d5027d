from dataclasses import replace

import numpy as np
import pandas as pd
import pytest
from inv8_edges import INV8_FALL, INV8_RISE

from egret.liberty.build import conditional_pins, corner_misses, slowest_tables, unconditional_sense, worst_row
from egret.liberty.grid import bilinear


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


class Settings:
    def section(self, name):
        assert name == "liberty"
        return {"slew_min_tau": 0.5, "slew_max_tau": 60.0, "load_min_ff": 1.0, "load_max_ff": 300.0,
                "index_points": 8, "max_index_points": 16, "refine_pct": 1.0}


class Plane:
    """A model whose figures are planes in slew and load, equal for delay, transition and energy."""

    def __init__(self, offset, per_slew, per_load):
        self.offset, self.per_slew, self.per_load = offset, per_slew, per_load

    def predict(self, devices, process, edge, slew, load, figures):
        value = self.offset + self.per_slew * np.asarray(slew) + self.per_load * np.asarray(load)
        return {figure: value for figure in figures}


def test_conditional_pins_keep_only_pins_with_two_states():
    fall = replace(XOR_A_B0, edge="fall")
    pins = conditional_pins([INV8_RISE, INV8_FALL, XOR_A_B0, XOR_A_B1, fall])
    assert list(pins) == [("sg13g2_xor2_1", "A")]
    assert len(pins[("sg13g2_xor2_1", "A")]) == 3


@pytest.mark.parametrize("order", [(XOR_A_B0, XOR_A_B1), (XOR_A_B1, XOR_A_B0)])
def test_unconditional_sense(order):
    assert unconditional_sense(list(order)) == "non_unate"
    assert unconditional_sense([order[0], order[0]]) == order[0].sense


@pytest.mark.parametrize("swap", [False, True])
def test_slowest_table_is_the_pointwise_greatest_state(swap):
    tau = 10e-12
    # slow at small slews for one state, slow at large slews for the other
    first = Plane(100e-12, 0.2, 1e2)
    second = Plane(80e-12, 0.6, 1e2)
    states = [(first, XOR_A_B0), (second, XOR_A_B1)]
    tables = slowest_tables(Settings(), states[::-1] if swap else states, None, "tt", tau)
    table = tables["delay"]
    slews, loads = np.array(table.index_1), np.array(table.index_2)
    assert slews[0] == pytest.approx(5e-12) and slews[-1] == pytest.approx(600e-12)
    crossing = 20e-12 / 0.4
    assert slews[0] < crossing < slews[-1]
    for slew in (slews[0], 30e-12, crossing * 1.7, slews[-1]):
        for load in (loads[0], 37e-15, loads[-1]):
            wanted = max(first.predict(None, "", None, slew, load, ("delay",))["delay"],
                         second.predict(None, "", None, slew, load, ("delay",))["delay"])
            assert bilinear(slews, loads, table.values, slew, load) == pytest.approx(wanted, rel=0.01)
