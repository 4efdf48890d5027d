import pandas as pd
import pytest

from egret.liberty.build import worst_row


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
