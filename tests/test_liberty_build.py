import pandas as pd
import pytest
from inv8_edges import INV8_FALL, INV8_RISE

from egret.liberty.build import corner_misses, worst_row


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
