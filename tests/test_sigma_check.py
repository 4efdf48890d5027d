from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from egret.cells.montecarlo import SampleSet, TablePoint
from egret.corners import Condition
from egret.liberty.build import EXCLUDED_FIELDS, corner_misses
from egret.liberty.header import LibertyError, read_header
from egret.liberty.read import read_arcs
from egret.liberty.writer import Arc, Cell, Leakage, Pin, Table, write_library
from egret.liberty.grid import bilinear
from egret.model.sigma import (SET_COLUMNS, SIGMA_FIGURES, SigmaError, SigmaModels, bootstrap_sigma, heldout_errors,
                               past_interval, sigma_misses)
from egret.report.check import CheckError
from egret.report.sigma import judge_heldout, judge_lvf, judge_written
from inv8_edges import INV8_FALL, INV8_RISE

SLEWS = [1.5e-10, 3e-10, 6e-10]          # s
LOADS = [2e-15, 8e-15, 3.2e-14, 1.28e-13]  # F


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit.shipped_lib("typ_1p20V_25C"))


# HELD-OUT SIGMA

SF = "sf_0p40V_m40C"
TAU = 40e-12                             # s
POINTS = {"drive": TablePoint("drive", 1.0, 100.0), "middle": TablePoint("middle", 8.0, 30.0),
          "switching": TablePoint("switching", 25.0, 2.0)}
EDGES = [INV8_FALL, INV8_RISE]
HELDOUT = SampleSet(24, "heldout", "sf", Condition(0.4, -40.0), 200, SF, "all", 5.0, tuple(POINTS))
SECOND = replace(HELDOUT, number=25, corner="fs_0p60V_125C")
TRAINING = SampleSet(1, "training", "tt", Condition(0.4, -40.0), 50, kinds=("fast", "slow"))
MODELS = SigmaModels({("sf", "0p40V_m40C", edge.key, figure, "output"): 1.0 for edge in EDGES
                      for figure in SIGMA_FIGURES})
PREDICTOR = np.sqrt(np.log1p(0.1 ** 2))  # sigma/mu 0.1 at scale 1
NOMINAL = 1e-10                          # s, so the model's sigma is 1e-11 s
MODEL_SIGMA = 0.1 * NOMINAL
LEFT_OUT = {SF: None}
PLANNED = [(edge.key, kind) for edge in EDGES for kind in POINTS]
PLAN = {24: PLANNED}
NOTHING = pd.DataFrame(columns=EXCLUDED_FIELDS)


def interval(error: float) -> tuple[float, float, float]:
    """Sample sigma and its interval such that the model's sigma lies error % past the interval."""
    if error > 0:
        high = MODEL_SIGMA / (1 + error / 100)
        return high / 1.1, high / 1.2, high
    if error < 0:
        low = MODEL_SIGMA / (1 + error / 100)
        return low * 1.1, low, low * 1.2
    return MODEL_SIGMA * 1.02, MODEL_SIGMA / 1.1, MODEL_SIGMA * 1.1


def sets_table(errors=(), leave_out=(), samples=200):
    """Held-out rows of both inverter edges at every kind of point, the model the given percent past the
    Monte Carlo sigma's interval."""
    errors = dict(errors)
    rows = []
    for edge in EDGES:
        for kind, point in POINTS.items():
            for figure in SIGMA_FIGURES:
                if {(edge.edge, kind), (edge.edge, kind, figure)} & set(leave_out):
                    continue
                sigma, low, high = interval(errors.get((edge.edge, kind, figure), 0.0))
                ratio = sigma / NOMINAL
                rows.append({"set": 24, "role": "heldout", "condition": "0p40V_m40C", "process": "sf", "corner": SF,
                             "edge_key": edge.key, "kind": kind, "slew": point.slew_tau * TAU,
                             "load": point.load_ff * 1e-15, "coordinate": np.log(point.load_ff), "figure": figure,
                             "samples": samples, "spread": np.sqrt(np.log1p(ratio ** 2)), "ratio": ratio,
                             "sigma": sigma, "sigma_low": low, "sigma_high": high,
                             "predictor_output": PREDICTOR, "predictor_inner": np.nan,
                             "mean": NOMINAL, "nominal": NOMINAL, "mean_shift": 0.0, "skew": 0.0})
    return pd.DataFrame(rows, columns=SET_COLUMNS)


def judged(errors=(), leave_out=()):
    return heldout_errors(sets_table(errors, leave_out), MODELS, [HELDOUT])


def gate(rise=0.5):
    return pd.DataFrame([{"edge_key": edge.key, "edge": edge.edge, "gate": "random", "figure": "delay",
                          "ratio": ratio, "worst_pct": 5 * ratio, "worst_ps": 100 * ratio, "passed": ratio <= 1}
                         for edge, ratio in ((INV8_RISE, rise), (INV8_FALL, 0.5))])


def listing(errors, rise=0.5):
    """excluded.csv of the corner as the build writes it and the check reads it."""
    rows = corner_misses(SF, gate(rise), EDGES, sigma_misses(SF, errors, POINTS))
    return pd.DataFrame(rows, columns=EXCLUDED_FIELDS).astype(str)


def library(header, tmp_path, sigma=("cell_rise", "cell_fall")):
    """The held-out corner written, with LVF or without."""
    return {SF: write(header, tmp_path / "sf.lib", inverter(sigma))}


@pytest.mark.parametrize("error, passed", [(4.9, True), (5.1, False), (-4.9, True), (-5.1, False)])
def test_heldout_bound_both_signs(error, passed):
    errors = judged({("rise", "middle", "delay"): error})
    row = errors[(errors.edge_key == INV8_RISE.key) & (errors.kind == "middle") & (errors.figure == "delay")].iloc[0]
    assert row.predicted == pytest.approx(0.1, rel=1e-9)
    assert row.predicted_sigma == pytest.approx(MODEL_SIGMA, rel=1e-9)
    assert row.judged_pct == pytest.approx(error, rel=1e-9)
    assert row.error_pct == pytest.approx(100 * (MODEL_SIGMA / row.sigma - 1), rel=1e-9)
    assert row.bound_pct == 5.0 and bool(row.passed) is passed
    assert errors.passed.sum() == len(errors) - (not passed)


# Inside the interval the error judged is nil, however far the sample sigma lies from the model's
def test_heldout_inside_the_interval_is_no_error():
    table = sets_table().assign(sigma=MODEL_SIGMA * 1.3, sigma_low=MODEL_SIGMA * 0.9, sigma_high=MODEL_SIGMA * 1.5)
    errors = heldout_errors(table, MODELS, [HELDOUT])
    assert (errors.judged_pct == 0).all() and errors.passed.all()
    assert errors.error_pct.iloc[0] == pytest.approx(100 * (1 / 1.3 - 1))


def test_heldout_miss_with_lvf_written_fails(header, tmp_path):
    errors = judged({("rise", "middle", "delay"): 5.1})
    verdict = judge_heldout(errors, [HELDOUT], PLAN, listing(errors), library(header, tmp_path))
    assert not verdict.passed
    assert verdict.lines[0] == (f"FAIL {SF}: 1 held-out sigmas missed, but the library carries "
                                f"ocv_sigma_cell_fall, ocv_sigma_cell_rise")


@pytest.mark.parametrize("libraries", ["written", "left out"])
def test_heldout_miss_listed_with_lvf_withheld_passes(header, tmp_path, libraries):
    errors = judged({("rise", "middle", "delay"): 5.1})
    written = library(header, tmp_path, sigma=()) if libraries == "written" else LEFT_OUT
    verdict = judge_heldout(errors, [HELDOUT], PLAN, listing(errors), written)
    assert verdict.passed, verdict.lines
    assert verdict.lines[0] == (f"withheld at {SF}: {INV8_RISE.key} at the middle point, sigma off by +5.10 % past "
                                f"its interval")


def test_heldout_miss_not_in_excluded_fails():
    errors = judged({("rise", "middle", "delay"): 5.1})
    other = listing(judged({("rise", "switching", "delay"): 5.1}))
    verdict = judge_heldout(errors, [HELDOUT], PLAN, other, LEFT_OUT)
    assert not verdict.passed
    assert verdict.lines[:2] == [
        f"FAIL {SF} {INV8_RISE.key} at the middle point: sigma off by +5.10 % past its interval, not in excluded.csv",
        f"FAIL {SF} {INV8_RISE.key} at the switching point: in excluded.csv but within the bound"]


def test_heldout_listed_pair_that_passed_fails():
    stale = listing(judged({("fall", "drive", "delay"): -6.0}))
    verdict = judge_heldout(judged(), [HELDOUT], PLAN, stale, LEFT_OUT)
    assert not verdict.passed
    assert verdict.lines[0] == f"FAIL {SF} {INV8_FALL.key} at the drive point: in excluded.csv but within the bound"


@pytest.mark.parametrize("first, second", [(2.0, -3.0), (-3.0, 2.0)])
def test_heldout_reports_the_worst_either_order(first, second):
    errors = judged({("fall", "drive", "delay"): first, ("rise", "middle", "delay"): second,
                     ("fall", "switching", "transition"): 4 * first, ("rise", "switching", "transition"): 4 * second})
    verdict = judge_heldout(errors, [HELDOUT], PLAN, NOTHING, LEFT_OUT)
    key, kind = (INV8_FALL.key, "drive") if first == -3.0 else (INV8_RISE.key, "middle")
    slow = (INV8_FALL.key, "switching") if first == -3.0 else (INV8_RISE.key, "switching")
    worst = errors[(errors.edge_key == key) & (errors.kind == kind) & (errors.figure == "delay")].error_pct.iloc[0]
    assert verdict.passed
    assert verdict.lines[-2:] == [
        f"{SF}: 6 delay figures of 6 pairs, 0 past 5 % beyond the 95 % interval, worst {key} delay at the {kind} "
        f"point -3.0 % ({worst:+.1f} % against the sample sigma)",
        f"not written, transition: 2 of 6 past 5 %, worst {slow[0]} at the {slow[1]} point -12.0 %"]


# A slew past its bound is reported, but neither fails the check nor wants a row in excluded.csv
def test_heldout_slew_miss_is_not_written(header, tmp_path):
    errors = judged({("rise", "middle", "transition"): 80.0})
    verdict = judge_heldout(errors, [HELDOUT], PLAN, NOTHING, library(header, tmp_path))
    assert verdict.passed, verdict.lines
    assert verdict.lines[-1] == (f"not written, transition: 1 of 6 past 5 %, worst {INV8_RISE.key} at the "
                                 f"middle point +80.0 %")
    assert sigma_misses(SF, errors, POINTS) == []


def test_heldout_judges_the_planned_pairs():
    assert judge_heldout(judged(), [HELDOUT], {24: PLANNED[::-1]}, NOTHING, LEFT_OUT).passed


# A planned pair left unjudged, and a judged pair that was never planned
@pytest.mark.parametrize("leave_out, planned", [([("fall", "drive")], PLANNED), ((), PLANNED[1:])])
def test_heldout_refuses_pairs_off_the_plan(leave_out, planned):
    with pytest.raises(CheckError, match=r"set24: pairs judged and planned differ: \[\('sg13g2_inv_8/A@-/fall', "
                                          r"'drive'\)\]"):
        judge_heldout(judged(leave_out=leave_out), [HELDOUT], {24: planned}, NOTHING, LEFT_OUT)


@pytest.mark.parametrize("leave_out, sets, plan, match", [
    ((), [TRAINING], PLAN, "the profile has no held-out Monte Carlo set"),
    ((), [HELDOUT, SECOND], {24: PLANNED, 25: PLANNED}, r"set25 \(fs_0p60V_125C\) has no judged pair"),
    ((), [HELDOUT], {25: PLANNED}, "set24: no planned pairs"),
    ([("fall", "drive", "transition")], [HELDOUT], PLAN, r"A@-/fall', 'drive'\) has figures \['delay'\]")])
def test_heldout_refusals(leave_out, sets, plan, match):
    errors = judged(leave_out=leave_out)
    with pytest.raises(CheckError, match=match):
        judge_heldout(errors, sets, plan, NOTHING, LEFT_OUT)


@pytest.mark.parametrize("table, sets, match", [
    (sets_table(samples=199), [HELDOUT], "199 samples, 200 planned"),
    (sets_table(), [HELDOUT, SECOND], r"set25 \(fs_0p60V_125C\) has no measured spread"),
    (sets_table().replace({"edge_key": {INV8_FALL.key: "sg13g2_inv_8/A@-/high"}}), [HELDOUT],
     "no sigma model for sg13g2_inv_8/A@-/high"),
    (sets_table().replace({"process": {"sf": "fs"}}), [replace(HELDOUT, process="fs")],
     "no sigma trained at fs 0p40V_m40C"),
    (sets_table().assign(ratio=np.nan), [HELDOUT], "has sigma/mu nan measured"),
    (sets_table().assign(ratio=0.0), [HELDOUT], "has sigma/mu 0.0 measured"),
    (sets_table().assign(nominal=np.nan), [HELDOUT], "and nominal nan"),
    (sets_table().assign(sigma=0.0), [HELDOUT], "sigma 0.0 and nominal"),
    (sets_table().assign(sigma_low=2e-11), [HELDOUT], "is not a positive range")])
def test_heldout_errors_refusals(table, sets, match):
    with pytest.raises(SigmaError, match=match):
        heldout_errors(table, MODELS, sets)


# The mean shift's standard error is 100 sigma/mu / sqrt(200), 0.57 % at 0.08 and 0.71 % at 0.1
def test_heldout_rows_carry_the_interval_and_the_standard_errors():
    from egret.report.sigma_report import heldout_rows
    lines = heldout_rows(judged({("rise", "middle", "delay"): 25.0}))
    assert len(lines) == 2 + 12
    middle = [line for line in lines if f"{INV8_RISE.key} | middle | delay" in line][0]
    assert middle.endswith("| 0.0727 | 0.007273 (0.006667 to 0.008) | 0.01 | +37.5 % | +25.0 % | 5 % | +0.0 % (0.5 %) "
                           "| +0.00 (0.17) |")
    assert lines[2].endswith("| +0.0 % (0.7 %) | +0.00 (0.17) |")


# BOOTSTRAP INTERVAL

def test_bootstrap_interval_of_a_normal_sample():
    values = np.random.default_rng(5).normal(1e-9, 1e-10, 200)
    sigma, low, high = bootstrap_sigma(values)
    assert sigma == pytest.approx(np.std(values, ddof=1), rel=1e-12)
    assert low < sigma < high
    # about 1.96 / sqrt(2 (n - 1)) = 9.8 % either side for a normal sample of 200
    assert 0.85 < low / sigma < 0.93 and 1.07 < high / sigma < 1.15
    assert bootstrap_sigma(values) == (sigma, low, high)


@pytest.mark.parametrize("values", [[1e-9], [1e-9, np.nan, 2e-9], [1e-9, np.inf]])
def test_bootstrap_refuses_too_few_or_garbled_samples(values):
    with pytest.raises(SigmaError, match="a sigma needs two finite samples"):
        bootstrap_sigma(values)


@pytest.mark.parametrize("predicted, error", [(1.0, 0.0), (0.9, 0.0), (1.2, 0.0), (0.899, 100 * (0.899 / 0.9 - 1)),
                                              (1.2012, 0.1), (0.8, -100 / 9), (1.5, 25.0)])
def test_error_past_the_interval(predicted, error):
    assert past_interval(predicted, 0.9, 1.2) == pytest.approx(error, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("low, high, predicted", [(1.2, 0.9, 1.0), (0.0, 1.0, 0.5), (0.9, np.nan, 1.0),
                                                  (0.9, 1.2, np.nan)])
def test_error_past_a_garbled_interval_is_refused(low, high, predicted):
    with pytest.raises(SigmaError, match="is not a positive range"):
        past_interval(predicted, low, high)


# EXCLUDED.CSV ROWS OF HELD-OUT SIGMA

# The delay names the pair whether the slew beside it missed by more or by less
@pytest.mark.parametrize("delay, transition", [(6.0, -8.346), (-8.346, 6.0)])
def test_sigma_miss_names_the_delay_in_both_orders(delay, transition):
    errors = judged({("rise", "switching", "delay"): delay, ("rise", "switching", "transition"): transition})
    assert sigma_misses(SF, errors, POINTS) == [
        {"corner": SF, "cell": "sg13g2_inv_8", "arc": "A@-", "edge": "rise", "scope": "sigma",
         "figure": "delay sigma at the switching point (25 tau, 2 fF)", "worst_pct": round(delay, 2), "worst_ps": "",
         "kind": "switching", "ratio": pytest.approx(abs(delay) / 5)}]


def test_sigma_misses_one_row_a_pair():
    errors = judged({("rise", "middle", "delay"): 6.0, ("rise", "middle", "transition"): 7.0,
                     ("fall", "drive", "delay"): -6.0, ("fall", "switching", "delay"): 4.0,
                     ("rise", "switching", "transition"): 60.0})
    rows = sigma_misses(SF, errors, POINTS)
    assert [(row["edge"], row["kind"], row["worst_pct"]) for row in rows] == [("fall", "drive", -6.0),
                                                                             ("rise", "middle", 6.0)]
    assert sigma_misses("fs_0p60V_125C", errors, POINTS) == []
    assert sigma_misses(SF, judged(), POINTS) == []


# EXCLUDED.CSV ROWS OF A CORNER

# Held-out sigma misses withhold the corner's LVF, not the corner, so they add no corner row
def test_sigma_misses_alone_leave_the_corner_written():
    errors = judged({("rise", "middle", "delay"): 6.0, ("rise", "switching", "delay"): -7.0})
    rows = corner_misses(SF, gate(), EDGES, sigma_misses(SF, errors, POINTS))
    assert [(row["scope"], row["kind"], row["worst_pct"]) for row in rows] == [("sigma", "middle", 6.0),
                                                                               ("sigma", "switching", -7.0)]
    assert all("ratio" not in row for row in rows)


def test_corner_row_of_gate_misses_alone():
    rows = corner_misses(SF, gate(1.2), EDGES, [])
    assert rows == corner_misses(SF, gate(1.2), EDGES)
    assert [(row["scope"], row["kind"]) for row in rows] == [("corner", ""), ("edge", "")]
    assert rows[0]["figure"] == "1 arc edges missed, worst sg13g2_inv_8 A@- rise delay at a random point"
    assert corner_misses(SF, gate(), EDGES, []) == []


# The corner row gives the gate's worst, whether the sigma miss is the greater or the lesser
@pytest.mark.parametrize("rise", [1.2, 20.0])
def test_corner_row_of_gate_and_sigma_misses(rise):
    sigma = sigma_misses(SF, judged({("rise", "middle", "delay"): 50.0}), POINTS)
    rows = corner_misses(SF, gate(rise), EDGES, sigma)
    assert [row["scope"] for row in rows] == ["corner", "edge", "sigma"]
    assert rows[0]["worst_pct"] == pytest.approx(5 * rise) and rows[0]["worst_ps"] == pytest.approx(100 * rise)
    assert rows[0]["figure"] == "1 arc edges missed, worst sg13g2_inv_8 A@- rise delay at a random point"


# WRITTEN LVF AT THE HELD-OUT PAIRS

def test_written_lvf_judged_at_the_pairs(header, tmp_path):
    libraries = library(header, tmp_path)
    arc = read_arcs(libraries[SF])[0]
    slew, load = 2.2e-10, 1.1e-14                       # off the grid in both axes
    index_1, index_2, values, _ = arc.sigma["ocv_sigma_cell_rise"][0]
    written = float(bilinear(index_1, index_2, values, slew, load))
    rising = heldout_errors(sets_table().assign(slew=slew, load=load), MODELS, [HELDOUT])
    rising = rising[rising.edge_key == INV8_RISE.key]
    verdict = judge_written(rising.assign(sigma=written, sigma_low=written / 1.05, sigma_high=written * 1.01),
                            libraries, {SF}, EDGES)
    assert verdict.passed, verdict.lines
    assert len(verdict.lines) == len(POINTS)

    # just past the bound below and above the interval, and just inside it
    for low, high, mark in ((written * 1.054, written * 1.2, "FAIL"), (written * 1.052, written * 1.2, "pass"),
                            (written / 1.2, written / 1.049, "pass"),
                            (written / 1.2, written / 1.051, "FAIL")):
        verdict = judge_written(rising.assign(sigma=written, sigma_low=low, sigma_high=high), libraries, {SF}, EDGES)
        assert verdict.lines[0].startswith(mark), verdict.lines[0]
        assert verdict.passed is (mark == "pass")

    # the falling table differs, so a swapped edge would not pass
    falling = float(bilinear(*arc.sigma["ocv_sigma_cell_fall"][0][:3], slew, load))
    assert abs(falling / written - 1) > 0.1


def test_written_lvf_without_its_table_cannot_run(header, tmp_path):
    with pytest.raises(CheckError, match="carries 0 ocv_sigma_cell_fall tables"):
        judge_written(judged(), library(header, tmp_path, sigma=("cell_rise",)), {SF}, EDGES)


def test_written_lvf_withheld_judges_nothing(header, tmp_path):
    verdict = judge_written(judged(), library(header, tmp_path, sigma=()), set(), EDGES)
    assert verdict.passed and verdict.lines == ["no LVF written, so none judged at the held-out pairs"]


# LVF IN A WRITTEN LIBRARY

def table(base, step):
    """Values that differ at every index point, so a swapped axis or a wrong row shows."""
    rows, columns = np.meshgrid(np.arange(len(SLEWS)), np.arange(len(LOADS)), indexing="ij")
    return Table(list(SLEWS), list(LOADS), base * (1 + step * rows + 3.7 * step * columns + 0.3 * step * rows * columns))


DELAY = ("cell_rise", "cell_fall")
EVERY = DELAY + ("rise_transition", "fall_transition")


def inverter(sigma=DELAY, scale=0.05):
    """An inverter with the sigma tables of the nominal kinds named, the delay's alone as the build writes."""
    nominal = {"cell_rise": table(4e-11, 0.3), "cell_fall": table(3e-11, 0.25), "rise_transition": table(6e-11, 0.4),
               "fall_transition": table(5e-11, 0.35)}
    lvf = {f"ocv_sigma_{name}": Table(t.index_1, t.index_2, scale * (1 + 0.1 * number) * t.values)
           for number, (name, t) in enumerate(nominal.items()) if name in sigma} or None
    arc = Arc("A", "negative_unate", None, nominal["cell_rise"], nominal["cell_fall"], nominal["rise_transition"],
              nominal["fall_transition"], table(1e-15, 0.1), table(9e-16, 0.1), lvf)
    return Cell("sg13g2_inv_8", 5.4432, [Pin("A", "input", 2e-15, 1.9e-15, 2.1e-15, None, None, None),
                                         Pin("Y", "output", None, None, None, "!A", 1.28e-13, 0.0)],
                {"Y": [arc]}, [Leakage("A", 1.2e-11), Leakage("!A", 2.5e-11)], 1.85e-11)


def write(header, path, cell):
    write_library(path, "egret_tt_0p80V_25C", header, "tt_0p80V_25C", 0.8, 25.0, 1.5e-9, [cell], "LVF test.")
    return path


TRAINED = {"tt_0p80V_25C"}


def test_lvf_written_and_read(header, tmp_path):
    path = write(header, tmp_path / "lvf.lib", inverter())
    arc = read_arcs(path)[0]
    written = arc.sigma["ocv_sigma_cell_fall"][0]
    assert written[3] == "early_and_late"
    assert np.allclose(written[2], 0.05 * 1.1 * arc.tables["cell_fall"][2], rtol=1e-5, atol=0)
    assert sorted(arc.sigma) == ["ocv_sigma_cell_fall", "ocv_sigma_cell_rise"]
    verdict = judge_lvf({"tt_0p80V_25C": path, "ss_0p40V_m40C": None}, TRAINED)
    assert verdict.passed, verdict.lines
    assert verdict.lines == ["tt_0p80V_25C: 1 timing arcs, each with the sigma tables ocv_sigma_cell_rise, "
                             "ocv_sigma_cell_fall"]


def test_lvf_missing_fails(header, tmp_path):
    verdict = judge_lvf({"tt_0p80V_25C": write(header, tmp_path / "plain.lib", inverter(sigma=()))}, TRAINED)
    assert not verdict.passed
    assert "ocv_sigma_cell_rise sigma types []" in verdict.lines[0]


def test_lvf_with_a_slew_sigma_fails(header, tmp_path):
    verdict = judge_lvf({"tt_0p80V_25C": write(header, tmp_path / "every.lib", inverter(EVERY))}, TRAINED)
    assert not verdict.passed
    assert verdict.lines == [
        "FAIL tt_0p80V_25C: sg13g2_inv_8 A->Y: ocv_sigma_rise_transition written, but its figure's sigma is not",
        "FAIL tt_0p80V_25C: sg13g2_inv_8 A->Y: ocv_sigma_fall_transition written, but its figure's sigma is not"]
    assert judge_lvf({"tt_0p80V_25C": tmp_path / "every.lib"}, TRAINED, EVERY).passed


@pytest.mark.parametrize("sigma, passed", [((), True), (DELAY, False), (("cell_fall",), False)])
def test_lvf_of_an_untrained_corner(header, tmp_path, sigma, passed):
    path = write(header, tmp_path / "lvf.lib", inverter(sigma))
    verdict = judge_lvf({"tt_0p80V_25C": path}, {"sf_0p40V_m40C"})
    assert verdict.passed is passed
    if passed:
        assert verdict.lines == ["tt_0p80V_25C: no sigma trained and held within its bound, no sigma table written"]
    else:
        assert verdict.lines[0].startswith("FAIL tt_0p80V_25C: no sigma is trained and held within its bound here, "
                                           "but the library carries ocv_sigma_cell_fall")


def test_lvf_with_no_library_written_cannot_run():
    with pytest.raises(CheckError, match="no library written"):
        judge_lvf({"tt_0p80V_25C": None}, TRAINED)


def test_sigma_type_missing_is_refused(header, tmp_path):
    path = write(header, tmp_path / "lvf.lib", inverter())
    path.write_text(path.read_text().replace("sigma_type : early_and_late;", "", 1))
    with pytest.raises(LibertyError, match="no sigma_type"):
        read_arcs(path)


def test_writer_refuses_a_sigma_that_is_not_positive(header, tmp_path):
    cell = inverter()
    cell.arcs["Y"][0].sigma["ocv_sigma_cell_rise"].values[2, 3] = 0.0
    with pytest.raises(LibertyError, match="not positive"):
        write(header, tmp_path / "bad.lib", cell)


def test_writer_refuses_a_sigma_off_its_index(header, tmp_path):
    cell = inverter()
    sigma = cell.arcs["Y"][0].sigma
    sigma["ocv_sigma_cell_rise"] = Table(SLEWS[:2] + [7e-10], LOADS, sigma["ocv_sigma_cell_rise"].values)
    with pytest.raises(LibertyError, match="index differs"):
        write(header, tmp_path / "bad.lib", cell)


def test_writer_refuses_an_unknown_sigma_table(header, tmp_path):
    cell = inverter()
    cell.arcs["Y"][0].sigma["ocv_sigma_rise_power"] = cell.arcs["Y"][0].sigma["ocv_sigma_cell_rise"]
    with pytest.raises(LibertyError, match="not an LVF sigma table"):
        write(header, tmp_path / "bad.lib", cell)
