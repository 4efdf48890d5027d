import csv
import math
from collections import Counter
from dataclasses import replace

import numpy as np
import pandas as pd
import pytest

from egret.cells.edges import ArcEdge
from egret.corners import Corner
from egret.kit import open_kit
from egret.liberty.build import EXCLUDED_FIELDS
from egret.liberty.grid import bilinear
from egret.liberty.header import LibertyError, read_header
from egret.liberty.read import ReadArc
from egret.liberty.writer import Arc, Cell, Leakage, Pin, Table, write_library
from egret.report.check import (CheckError, exclusion_keys, judge_exclusions, judge_misses, judge_signoff_corners,
                                judge_slowest_states, judge_unseen, own_row, read_pending, slowest_states,
                                worst_error)

SF = "sf_0p40V_m40C"
ARC_ROW = {"corner": SF, "cell": "sg13g2_nand3_1", "arc": "B@A1C1", "edge": "rise", "scope": "edge",
           "figure": "rise transition at a random point", "worst_pct": "5.28", "worst_ps": "412.5"}
SECOND_ROW = dict(ARC_ROW, arc="C@A1B1", worst_pct="5.12", worst_ps="398.0")
CELL_ROW = {"corner": SF, "cell": "*", "arc": "*", "edge": "*", "scope": "corner",
            "figure": "1 arc edges missed, worst sg13g2_nand3_1 B@A1C1 rise transition", "worst_pct": "5.28",
            "worst_ps": "412.5"}
SIGMA_ROW = {"corner": SF, "cell": "sg13g2_nand3_1", "arc": "C@A1B1", "edge": "fall", "scope": "sigma",
             "figure": "delay sigma at the switching point (25 tau, 2 fF)", "worst_pct": "38.52", "worst_ps": "",
             "kind": "switching"}
SIGMA_CORNER_ROW = dict(CELL_ROW, figure="1 held-out sigmas missed, worst sg13g2_nand3_1 C@A1B1 delay sigma at the "
                                         "switching point (25 tau, 2 fF)", worst_pct="38.52", worst_ps="")
ARC_KEY = f"flow:arc:ci/sg13g2_nand3_1/B@A1C1/rise/{SF}"
SIGMA_KEY = f"flow:sigma:ci/sg13g2_nand3_1/C@A1B1/fall/switching/{SF}"
SECOND_KEY = f"flow:arc:ci/sg13g2_nand3_1/C@A1B1/rise/{SF}"
CELL_KEY = f"egret_ci:liberty:{SF}/present"


def left_out(pct):
    return f"left out: rise transition off by {pct} % at unseen points (bound 5 % or 2 ps)"


def judge(tmp_path, rows, pending, profile="ci", config="egret_ci"):
    excluded = tmp_path / "excluded.csv"
    with excluded.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=EXCLUDED_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    path = tmp_path / "pending"
    path.write_text("# LEFT OUT\n" + "".join(f"{key}  {reason}\n" for key, reason in pending))
    return judge_exclusions(excluded, path, profile, config)


# EXCLUSIONS AGAINST THE PENDING LIST

def test_exclusion_with_its_row_passes(tmp_path):
    verdict = judge(tmp_path, [ARC_ROW], [(ARC_KEY, left_out("5.28"))])
    assert verdict.passed
    assert verdict.lines == [f"pass {ARC_KEY} left out and listed"]


def test_exclusion_without_a_row_fails(tmp_path):
    verdict = judge(tmp_path, [ARC_ROW], [])
    assert not verdict.passed
    assert verdict.lines == [f"FAIL {ARC_KEY} is left out of the library but has no pending row"]


@pytest.mark.parametrize("extra", [SECOND_KEY, CELL_KEY, SIGMA_KEY])
def test_extra_row_of_the_own_profile_fails(tmp_path, extra):
    verdict = judge(tmp_path, [ARC_ROW], [(ARC_KEY, left_out("5.28")), (extra, left_out("5.98"))])
    assert not verdict.passed
    assert f"FAIL {extra}: pending row claims a miss that this build did not make" in verdict.lines


@pytest.mark.parametrize("profile, config, other", [
    ("ci", "egret_ci", f"flow:arc:release/sg13g2_nand3_1/B@A1C1/rise/{SF}"),
    ("ci", "egret_ci", f"egret:liberty:{SF}/present"),
    ("ci", "egret_ci", f"flow:sigma:release/sg13g2_nand3_1/C@A1B1/fall/switching/{SF}"),
    ("release", "egret", ARC_KEY),
    ("release", "egret", CELL_KEY),
    ("release", "egret", SIGMA_KEY)])
def test_rows_of_the_other_profile_are_ignored(tmp_path, profile, config, other):
    extra = judge(tmp_path, [], [(other, left_out("5.28"))], profile, config)
    assert extra.passed and extra.lines == []

    # nor does the other profile's row answer for an own exclusion
    row = CELL_ROW if ":liberty:" in other else SIGMA_ROW if ":sigma:" in other else ARC_ROW
    own = exclusion_keys(row, profile, config)[0]
    assert own != other
    missing = judge(tmp_path, [row], [(other, left_out("5.28"))], profile, config)
    assert not missing.passed
    assert missing.lines == [f"FAIL {own} is left out of the library but has no pending row"]


# One last digit off passes and two fail, above and below the measured 5.28 %
@pytest.mark.parametrize("pct, passed", [("5.28", True), ("5.29", True), ("5.27", True), ("5.30", False),
                                         ("5.26", False)])
def test_measured_error_in_the_reason(tmp_path, pct, passed):
    verdict = judge(tmp_path, [ARC_ROW], [(ARC_KEY, left_out(pct))])
    assert verdict.passed == passed
    if not passed:
        assert verdict.lines[0].startswith(f"FAIL {ARC_KEY}: pending row does not give the measured 5.28 %")


@pytest.mark.parametrize("measured, pct, passed", [("5.3", "5.31", True), ("5.3", "5.32", False),
                                                   ("5.3", "5.29", True), ("5.3", "5.28", False)])
def test_measured_error_with_a_trailing_zero_dropped(tmp_path, measured, pct, passed):
    verdict = judge(tmp_path, [dict(ARC_ROW, worst_pct=measured)], [(ARC_KEY, left_out(pct))])
    assert verdict.passed == passed


@pytest.mark.parametrize("pct", ["5.3", "5.280", "5"])
def test_reason_error_to_other_than_two_decimals_fails(tmp_path, pct):
    verdict = judge(tmp_path, [ARC_ROW], [(ARC_KEY, left_out(pct))])
    assert not verdict.passed


@pytest.mark.parametrize("measured", ["five", "nan", "inf"])
def test_garbled_measured_error_raises(tmp_path, measured):
    with pytest.raises(CheckError, match=f"measured error '{measured}' is not a number"):
        judge(tmp_path, [dict(ARC_ROW, worst_pct=measured)], [(ARC_KEY, left_out("5.28"))])


def test_reason_without_the_error_fails(tmp_path):
    verdict = judge(tmp_path, [ARC_ROW], [(ARC_KEY, "left out: rise transition off at unseen points")])
    assert not verdict.passed


def test_reason_must_start_with_left_out(tmp_path):
    verdict = judge(tmp_path, [ARC_ROW], [(ARC_KEY, "not built yet: rise transition off by 5.28 %")])
    assert not verdict.passed
    assert verdict.lines[0].startswith(f"FAIL {ARC_KEY}: pending reason must start with 'left out'")


def test_corner_and_edge_keys(tmp_path):
    assert exclusion_keys(CELL_ROW, "ci", "egret_ci") == [CELL_KEY]
    assert exclusion_keys(CELL_ROW, "release", "egret") == [f"egret:liberty:{SF}/present"]
    assert exclusion_keys(ARC_ROW, "ci", "egret_ci") == [ARC_KEY]
    verdict = judge(tmp_path, [CELL_ROW, ARC_ROW], [(CELL_KEY, left_out("5.28")), (ARC_KEY, left_out("5.28"))])
    assert verdict.passed


# A fault that adds a miss where the corner is already out must still show by name
def test_second_miss_at_a_corner_already_out_fails(tmp_path):
    rows = [CELL_ROW, ARC_ROW, SECOND_ROW]
    listed = [(CELL_KEY, left_out("5.28")), (ARC_KEY, left_out("5.28"))]
    verdict = judge(tmp_path, rows, listed)
    assert not verdict.passed
    assert verdict.lines[-1] == f"FAIL {SECOND_KEY} is left out of the library but has no pending row"
    assert judge(tmp_path, rows, listed + [(SECOND_KEY, left_out("5.12"))]).passed


def test_corner_row_alone_does_not_answer_for_its_edges(tmp_path):
    verdict = judge(tmp_path, [CELL_ROW, ARC_ROW], [(CELL_KEY, left_out("5.28"))])
    assert not verdict.passed
    assert f"FAIL {ARC_KEY} is left out of the library but has no pending row" in verdict.lines


def test_sigma_key():
    assert exclusion_keys(SIGMA_ROW, "ci", "egret_ci") == [SIGMA_KEY]
    assert exclusion_keys(dict(SIGMA_ROW, kind="middle"), "release", "egret") == [
        f"flow:sigma:release/sg13g2_nand3_1/C@A1B1/fall/middle/{SF}"]
    assert own_row(SIGMA_KEY, "ci", "egret_ci")
    assert not own_row(SIGMA_KEY, "release", "egret")


@pytest.mark.parametrize("row", [dict(SIGMA_ROW, kind=""), {key: value for key, value in SIGMA_ROW.items()
                                                             if key != "kind"}])
def test_sigma_row_without_a_kind_raises(row):
    with pytest.raises(CheckError, match="sigma row of sg13g2_nand3_1 C@A1B1 names no kind of point"):
        exclusion_keys(row, "ci", "egret_ci")


@pytest.mark.parametrize("reason, passed", [
    (None, False),
    ("left out: delay sigma at the switching point off by 38.52 % against 200 samples", True),
    ("left out: delay sigma at the switching point off by 38.54 % against 200 samples", False),
    ("not built yet: delay sigma at the switching point off by 38.52 %", False)])
def test_sigma_exclusion_against_its_pending_row(tmp_path, reason, passed):
    rows = [SIGMA_ROW]
    listed = [(SIGMA_KEY, reason)] if reason else []
    verdict = judge(tmp_path, rows, listed)
    assert verdict.passed is passed
    if reason is None:
        assert f"FAIL {SIGMA_KEY} is left out of the library but has no pending row" in verdict.lines


def test_unknown_scope_raises():
    with pytest.raises(CheckError, match="excluded.csv: unknown scope 'cell'"):
        exclusion_keys(dict(ARC_ROW, scope="cell"), "ci", "egret_ci")
    with pytest.raises(CheckError, match="excluded.csv: unknown scope 'pin'"):
        exclusion_keys(dict(ARC_ROW, scope="pin"), "ci", "egret_ci")


def test_missing_excluded_file_raises(tmp_path):
    (tmp_path / "pending").write_text("")
    with pytest.raises(CheckError, match="excluded.csv: missing"):
        judge_exclusions(tmp_path / "excluded.csv", tmp_path / "pending", "ci", "egret_ci")


# PENDING LIST

def test_read_pending_skips_comments_and_blank_lines(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"# CI SAMPLE\n\n   \n{ARC_KEY}  {left_out('5.28')}  \n  # indented note\n"
                    f"{CELL_KEY}\tnot built yet: with the six-cell slice\n")
    assert read_pending(path) == [(ARC_KEY, left_out("5.28")), (CELL_KEY, "not built yet: with the six-cell slice")]


@pytest.mark.parametrize("line", [ARC_KEY, f"{ARC_KEY}   ", "nokey left out: no check name"])
def test_read_pending_garbled_row(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(f"# CI SAMPLE\n{line}\n")
    with pytest.raises(CheckError, match=r"pending:2: row without key and reason"):
        read_pending(path)


def test_read_pending_missing_file(tmp_path):
    with pytest.raises(CheckError, match="pending: pending list missing"):
        read_pending(tmp_path / "pending")


# WORST ERROR

def test_worst_error_percent_bound():
    measured = np.array([1e-9])
    assert worst_error(measured * 1.0499, measured, 5.0, 2.0)[1] < 1.0
    assert worst_error(measured * 1.0501, measured, 5.0, 2.0)[1] > 1.0
    assert worst_error(measured * 0.9501, measured, 5.0, 2.0)[1] < 1.0
    assert worst_error(measured * 0.9499, measured, 5.0, 2.0)[1] > 1.0


def test_worst_error_picosecond_floor():
    measured = np.array([10e-12])
    assert worst_error(measured + 1.99e-12, measured, 5.0, 2.0)[1] < 1.0
    assert worst_error(measured + 2.01e-12, measured, 5.0, 2.0)[1] > 1.0
    assert worst_error(measured - 2.01e-12, measured, 5.0, 2.0)[1] > 1.0


def test_worst_error_in_both_orders():
    measured = np.array([1e-9, 20e-12, 400e-12])
    table = measured + np.array([30e-12, 1.5e-12, 14e-12])
    assert worst_error(table, measured, 5.0, 2.0) == (1, pytest.approx(0.75))
    assert worst_error(table[::-1], measured[::-1], 5.0, 2.0) == (1, pytest.approx(0.75))
    table[0] = measured[0] + 40e-12
    assert worst_error(table, measured, 5.0, 2.0) == (0, pytest.approx(0.8))
    assert worst_error(table[::-1], measured[::-1], 5.0, 2.0) == (2, pytest.approx(0.8))


@pytest.mark.parametrize("table, measured, match", [
    ([1e-9, math.nan], [1e-9, 1e-9], "not finite"),
    ([1e-9, 1e-9], [math.nan, 1e-9], "not finite"),
    ([1e-9, 1e-9], [1e-9], "differ in shape"),
    ([], [], "empty")])
def test_worst_error_refuses_bad_input(table, measured, match):
    with pytest.raises(CheckError, match=match):
        worst_error(table, measured, 5.0, 2.0)


# UNSEEN POINTS AGAINST A WRITTEN LIBRARY

CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLEWS = [20e-12, 400e-12]
LOADS = [1e-15, 100e-15]
FIGURES = {"cell_rise": [[30e-12, 90e-12], [70e-12, 150e-12]], "cell_fall": [[20e-12, 60e-12], [50e-12, 110e-12]],
           "rise_transition": [[25e-12, 170e-12], [60e-12, 210e-12]],
           "fall_transition": [[15e-12, 120e-12], [45e-12, 160e-12]],
           "rise_power": [[1e-15, 2e-15], [3e-15, 5e-15]], "fall_power": [[0.5e-15, 1.5e-15], [2.5e-15, 4e-15]]}
INV_RISE = ArcEdge("egret_inv", "A", "Y", (), "rise", "negative_unate", None, ("pmos", 1.12e-6, 1.3e-7),
                   ("nmos", 0.74e-6, 1.3e-7), 1, 1, "X1", 2e-15)
INV_FALL = replace(INV_RISE, edge="fall", on_device=INV_RISE.off_device, off_device=INV_RISE.on_device, nearest="X0")
RANDOM = [(35e-12, 2e-15), (150e-12, 40e-15), (390e-12, 90e-15)]
RANGE = [(SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[1]), (SLEWS[1], LOADS[0]), (SLEWS[1], LOADS[1])]
REVIEW = [(210e-12, 7e-15)]
GATES = [(0, RANDOM), (1, RANGE), (2, REVIEW)]


@pytest.fixture(scope="module")
def header():
    return read_header(open_kit("ihp-sg13g2").shipped_lib("typ_1p20V_25C"))


@pytest.fixture
def library(header, tmp_path):
    tables = {name: Table(SLEWS, LOADS, np.array(values)) for name, values in FIGURES.items()}
    inverter = Cell("egret_inv", 5.4432, [Pin("A", "input", 2e-15, 1.9e-15, 2.1e-15, None, None, None),
                                          Pin("Y", "output", None, None, None, "!A", 1e-13, 1e-15)],
                    {"Y": [Arc("A", "negative_unate", None, **tables)]}, [Leakage("A", 1e-11), Leakage("!A", 2e-11)],
                    1.5e-11)
    path = tmp_path / "egret.lib"
    write_library(path, "egret_typ", header, CORNER.name, 1.2, 25.0, 1e-9, [inverter], "Unseen-point check.")
    return path


def expected(name, slew, load):
    return bilinear(SLEWS, LOADS, FIGURES[name], slew, load)


def heldout(stretch=1.0, gates=GATES):
    rows = []
    for edge in ("rise", "fall"):
        for gate, points in gates:
            for index, (slew, load) in enumerate(points):
                rows.append({"condition": "1p20V_25C", "process": "tt", "cell": "egret_inv", "arc": "A@-",
                             "edge": edge, "round": gate, "index": index, "slew": slew, "load": load,
                             "delay": stretch * expected(f"cell_{edge}", slew, load),
                             "transition": expected(f"{edge}_transition", slew, load)})
    return pd.DataFrame(rows)


def excluded(*rows):
    return pd.DataFrame(list(rows), columns=EXCLUDED_FIELDS, dtype=str)


def planned(count=len(RANDOM) + len(RANGE) + len(REVIEW)):
    return Counter({("1p20V_25C", "tt", edge.key): count for edge in (INV_FALL, INV_RISE)})


def unseen(libraries, frame, exclusions, plan=None):
    return judge_unseen(libraries, frame, [INV_FALL, INV_RISE], [CORNER], exclusions, plan or planned(), 5.0, 2.0)


def test_unseen_points_met(library):
    verdict, table = unseen({CORNER.name: library}, heldout(), excluded())
    assert verdict.passed
    assert len(table) == 12
    assert sorted(set(table.gate)) == ["random", "range", "review"]
    assert table.ratio.max() < 1e-3


# A held-out sigma miss withholds the LVF and leaves the corner written; a corner row does not
def test_unseen_points_of_a_corner_with_a_sigma_miss(library):
    sigma = dict(SIGMA_ROW, corner=CORNER.name)
    verdict, _ = unseen({CORNER.name: library}, heldout(), excluded(sigma))
    assert verdict.passed, verdict.lines
    verdict, _ = unseen({CORNER.name: library}, heldout(), excluded(dict(SIGMA_CORNER_ROW, corner=CORNER.name), sigma))
    assert not verdict.passed
    assert verdict.lines == [f"FAIL {CORNER.name}: written although excluded.csv leaves it out"]


def test_unseen_points_missed(library):
    verdict, table = unseen({CORNER.name: library}, heldout(stretch=1 / 1.06), excluded())
    assert not verdict.passed
    delay = table[table.figure == "delay"]
    assert list(delay.ratio > 1) == [True] * 6
    assert delay.worst_pct.max() == pytest.approx(6.0, rel=1e-3)


# The range corners are grid points, so the table is read exactly there
@pytest.mark.parametrize("stretch, passed", [(1.051, False), (1.049, True), (0.949, False), (0.951, True)])
def test_range_corner_just_past_and_just_inside_the_bound(library, stretch, passed):
    frame = heldout()
    corner = (frame["round"] == 1) & (frame.edge == "rise") & (frame["index"] == 2)
    frame.loc[corner, "delay"] /= stretch
    verdict, table = unseen({CORNER.name: library}, frame, excluded())
    assert verdict.passed == passed
    row = table[(table.gate == "range") & (table.edge == INV_RISE.key) & (table.figure == "delay")].iloc[0]
    assert (row.slew, row.load) == (SLEWS[1], LOADS[0])
    assert row.worst_pct == pytest.approx(100 * abs(stretch - 1), rel=1e-6)


def test_wrong_number_of_points(library):
    frame = heldout()
    frame = frame.drop(index=frame.index[frame.edge == "rise"][0])
    verdict, _ = unseen({CORNER.name: library}, frame, excluded())
    assert not verdict.passed
    assert f"FAIL {CORNER.name} egret_inv/A@-/rise: 7 unseen points, 8 planned" in verdict.lines


def test_corner_neither_written_nor_left_out():
    verdict, table = unseen({CORNER.name: None}, heldout(), excluded())
    assert not verdict.passed
    assert verdict.lines == [f"FAIL {CORNER.name}: neither written nor left out"]
    assert table.empty


CORNER_OUT = {"corner": CORNER.name, "cell": "*", "arc": "*", "edge": "*", "scope": "corner",
              "figure": "1 arc edges missed", "worst_pct": "6.1", "worst_ps": "3.2"}
EDGE_OUT = {"corner": CORNER.name, "cell": "egret_inv", "arc": "A@-", "edge": "rise", "scope": "edge",
            "figure": "rise delay at a review point", "worst_pct": "6.1", "worst_ps": "3.2"}


# A review point at a corner that is out is reported as left out, never as passed
def test_review_point_at_a_corner_left_out():
    verdict, table = unseen({CORNER.name: None}, heldout(), excluded(CORNER_OUT, EDGE_OUT))
    assert verdict.passed
    assert verdict.lines == [f"left out {CORNER.name}: 1 arc edges and 0 held-out sigmas missed, no library written"]
    review = table[table.gate == "review"]
    assert len(review) == 4 and set(review.status) == {"left out"}
    assert review.worst_pct.isna().all()


def test_corner_written_and_left_out(library):
    verdict, _ = unseen({CORNER.name: library}, heldout(), excluded(CORNER_OUT, EDGE_OUT))
    assert not verdict.passed
    assert verdict.lines == [f"FAIL {CORNER.name}: written although excluded.csv leaves it out"]


def test_edge_missing_from_a_written_library(library):
    other = replace(INV_RISE, pin="B")
    verdict, _ = judge_unseen({CORNER.name: library}, heldout(), [INV_FALL, other], [CORNER], excluded(),
                              Counter({("1p20V_25C", "tt", INV_FALL.key): 8, ("1p20V_25C", "tt", other.key): 8}),
                              5.0, 2.0)
    assert not verdict.passed
    assert f"FAIL {CORNER.name} {other.key}: no arc in the written library" in verdict.lines


def test_missing_library_raises(tmp_path):
    with pytest.raises(LibertyError, match="egret.lib: Liberty file missing"):
        unseen({CORNER.name: tmp_path / "egret.lib"}, heldout(), excluded())


# INTERPOLATION

def test_bilinear_in_the_last_interval():
    xs, ys = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    table = [[1.0, 2.0, 3.0], [4.0, 5.0, 11.0], [7.0, 9.0, 21.0]]
    # u = (3 - 2)/(4 - 2) = 1/2, v = (40 - 20)/(50 - 20) = 2/3
    worked = 0.5 * (1 / 3) * 5.0 + 0.5 * (1 / 3) * 9.0 + 0.5 * (2 / 3) * 11.0 + 0.5 * (2 / 3) * 21.0
    assert worked == pytest.approx(13.0)
    assert bilinear(xs, ys, table, 3.0, 40.0) == pytest.approx(13.0, rel=1e-12)


# SIGN-OFF CONFIGURATION AGAINST THE WRITTEN LIBRARIES

CONFIG = """include = "signoff/egret_ci.limits.toml"

[[corner]]
name = "typ_1p20V_25C"
lib = ["build/lib/egret_sg13g2_typ_1p20V_25C.lib"]

[[corner]]
name = "sf_0p40V_m40C"
"""


def corners_config(tmp_path, text=CONFIG):
    path = tmp_path / "egret_ci.toml"
    path.write_text(text)
    return path


def test_config_matches_written_and_left_out(tmp_path):
    libraries = {"typ_1p20V_25C": tmp_path / "typ.lib", SF: None}
    verdict = judge_signoff_corners(corners_config(tmp_path), libraries, "build")
    assert verdict.passed
    assert verdict.lines == [f"pass {SF}: no lib, left out",
                             "pass typ_1p20V_25C: lib build/lib/egret_sg13g2_typ_1p20V_25C.lib"]


def test_corner_written_but_without_lib_fails(tmp_path):
    libraries = {"typ_1p20V_25C": tmp_path / "typ.lib", SF: tmp_path / "sf.lib"}
    verdict = judge_signoff_corners(corners_config(tmp_path), libraries, "build")
    assert not verdict.passed
    assert verdict.lines[0] == f"FAIL {SF}: written, but egret_ci.toml gives lib = None"


def test_corner_left_out_but_with_lib_fails(tmp_path):
    verdict = judge_signoff_corners(corners_config(tmp_path), {"typ_1p20V_25C": None, SF: None}, "build")
    assert not verdict.passed
    assert verdict.lines[1] == ("FAIL typ_1p20V_25C: left out, but egret_ci.toml gives lib = "
                                "['build/lib/egret_sg13g2_typ_1p20V_25C.lib']")


def test_config_without_the_corner_fails(tmp_path):
    verdict = judge_signoff_corners(corners_config(tmp_path), {"ss_0p40V_m40C": None}, "build")
    assert not verdict.passed
    assert verdict.lines == ["FAIL ss_0p40V_m40C: no [[corner]] in egret_ci.toml"]


@pytest.mark.parametrize("text, match", [(None, "sign-off configuration missing"),
                                         ("[[corner]]\nlib = 3\n", "'name'"),
                                         ("[[corner\n", "egret_ci.toml")])
def test_config_missing_or_garbled(tmp_path, text, match):
    path = tmp_path / "egret_ci.toml" if text is None else corners_config(tmp_path, text)
    with pytest.raises(CheckError, match=match):
        judge_signoff_corners(path, {SF: None}, "build")


# EXCLUDED.CSV AGAINST THE JUDGED FIGURES

def judged_figure(arc, edge, worst_pct, measured_ps=10000.0):
    worst_ps = worst_pct / 100 * measured_ps
    return {"corner": SF, "cell": "sg13g2_nand3_1", "arc": arc, "edge": edge, "figure": "transition",
            "worst_pct": worst_pct, "worst_ps": worst_ps, "ratio": worst_ps / max(0.05 * measured_ps, 2.0)}


def misses(judged, rows):
    return judge_misses(excluded(*rows), pd.DataFrame(judged), [SF], 5.0, 2.0)


JUDGED = [judged_figure("B@A1C1", "rise", 5.28), judged_figure("B@A1C1", "fall", 1.8), judged_figure("C@A1B1", "rise", 3.0)]


def test_misses_as_excluded_says():
    verdict = misses(JUDGED, [CELL_ROW, ARC_ROW])
    assert verdict.passed
    assert verdict.lines == [f"pass {SF}: 1 arc edges missed, as excluded.csv says"]


def test_no_miss_and_no_row_passes():
    assert misses(JUDGED[1:], []).passed


@pytest.mark.parametrize("rows, line", [
    ([CELL_ROW], "sg13g2_nand3_1/B@A1C1/rise missed but not in excluded.csv"),
    ([CELL_ROW, ARC_ROW, dict(ARC_ROW, edge="fall")], "sg13g2_nand3_1/B@A1C1/fall in excluded.csv but every figure passed"),
    ([ARC_ROW], "1 arc edges missed but 0 corner rows")])
def test_excluded_that_differs_from_the_judged_figures_fails(rows, line):
    verdict = misses(JUDGED, rows)
    assert not verdict.passed
    assert f"FAIL {SF}: {line}" in verdict.lines


def test_corner_row_without_a_miss_fails():
    verdict = misses(JUDGED[1:], [dict(CELL_ROW, worst_pct="1.8")])
    assert not verdict.passed
    assert verdict.lines == [f"FAIL {SF}: 0 arc edges missed but 1 corner rows"]


@pytest.mark.parametrize("order", [1, -1])
def test_corner_row_must_carry_the_worst_miss_in_both_orders(order):
    judged = [judged_figure("B@A1C1", "rise", 5.28), judged_figure("C@A1B1", "rise", 6.10)][::order]
    second = dict(ARC_ROW, arc="C@A1B1", worst_pct="6.1")
    assert misses(judged, [dict(CELL_ROW, worst_pct="6.1"), ARC_ROW, second]).passed
    verdict = misses(judged, [CELL_ROW, ARC_ROW, second])
    assert not verdict.passed
    assert verdict.lines == [f"FAIL {SF}: corner row gives 5.28 %, the worst miss is 6.10 %"]


# A held-out sigma miss withholds the corner's LVF and leaves the corner written, so it wants no corner row
def test_sigma_miss_alone_wants_no_corner_row():
    assert misses(JUDGED[1:], [SIGMA_ROW]).passed
    verdict = misses(JUDGED[1:], [SIGMA_CORNER_ROW, SIGMA_ROW])
    assert not verdict.passed
    assert verdict.lines == [f"FAIL {SF}: 0 arc edges missed but 1 corner rows"]


def test_corner_row_of_gate_and_sigma_misses_gives_the_gate():
    assert misses(JUDGED, [CELL_ROW, ARC_ROW, SIGMA_ROW]).passed
    verdict = misses(JUDGED, [dict(CELL_ROW, worst_pct="38.52"), ARC_ROW, SIGMA_ROW])
    assert not verdict.passed
    assert verdict.lines == [f"FAIL {SF}: corner row gives 38.52 %, the worst miss is 5.28 %"]


def test_ratio_that_does_not_follow_from_the_error_fails():
    judged = [dict(JUDGED[0], ratio=0.5)] + JUDGED[1:]
    verdict = misses(judged, [])
    assert not verdict.passed
    assert f"FAIL {SF}: a ratio in heldout_errors.csv does not follow from its error" in verdict.lines


def test_corner_without_judged_figures_fails():
    verdict = judge_misses(excluded(), pd.DataFrame(JUDGED), ["typ_1p20V_25C"], 5.0, 2.0)
    assert not verdict.passed
    assert verdict.lines == ["FAIL typ_1p20V_25C: no judged figure in heldout_errors.csv"]


# UNCONDITIONAL ARC AGAINST THE SLOWEST STATE

XOR_B0 = replace(INV_RISE, cell="egret_xor", side=(("B", 0),), sense="positive_unate", when="!B")
XOR_B1 = replace(INV_RISE, cell="egret_xor", side=(("B", 1),), sense="negative_unate", when="B")

# delay and slew of each state at the four range corners, in the order of RANGE; B0 is
# the slower at the first two corners and B1 at the last two
STATE_DELAYS = {"B@B0": [40e-12, 100e-12, 60e-12, 130e-12], "B@B1": [30e-12, 95e-12, 80e-12, 160e-12]}
STATE_SLEWS = {"B@B0": [20e-12, 150e-12, 50e-12, 190e-12], "B@B1": [25e-12, 140e-12, 55e-12, 200e-12]}


def state_rows(order):
    rows = []
    for state in order:
        arc = "A@B0" if state == "B@B0" else "A@B1"
        for index, (slew, load) in enumerate(RANGE):
            rows.append({"cell": "egret_xor", "arc": arc, "edge": "rise", "round": 1, "index": index, "slew": slew,
                         "load": load, "delay": STATE_DELAYS[state][index], "transition": STATE_SLEWS[state][index]})
        rows.append({"cell": "egret_xor", "arc": arc, "edge": "rise", "round": 0, "index": 0, "slew": 99e-12,
                     "load": 9e-15, "delay": 1.0, "transition": 1.0})
    return pd.DataFrame(rows)


def slowest_arc(scale=1.0):
    delays = np.maximum(STATE_DELAYS["B@B0"], STATE_DELAYS["B@B1"]).reshape(2, 2)
    slews = np.maximum(STATE_SLEWS["B@B0"], STATE_SLEWS["B@B1"]).reshape(2, 2)
    delays = delays * np.array([[1.0, 1.0], [scale, 1.0]])
    tables = {"cell_rise": (np.array(SLEWS), np.array(LOADS), delays),
              "rise_transition": (np.array(SLEWS), np.array(LOADS), slews)}
    return {("egret_xor", "A", None): ReadArc("egret_xor", "Y", "A", None, tables)}


@pytest.mark.parametrize("order", [("B@B0", "B@B1"), ("B@B1", "B@B0")])
def test_slowest_state_in_both_orders(order):
    measured = slowest_states(state_rows(order), [XOR_B0, XOR_B1])
    assert list(measured.delay) == [40e-12, 100e-12, 80e-12, 160e-12]
    assert list(measured.transition) == [25e-12, 150e-12, 55e-12, 200e-12]
    passed, records, lines = judge_slowest_states(CORNER.name, slowest_arc(), state_rows(order), [XOR_B0, XOR_B1],
                                                  5.0, 2.0)
    assert passed and len(records) == 2
    assert records[0]["edge"] == "egret_xor/A@*/rise" and max(record["ratio"] for record in records) < 1e-9


# The third range corner holds 80 ps, so 5 % is 4 ps, past the 2 ps floor
@pytest.mark.parametrize("scale, passed", [(1.051, False), (1.049, True), (0.949, False), (0.951, True)])
def test_unconditional_arc_just_past_and_just_inside_the_bound(scale, passed):
    ok, records, lines = judge_slowest_states(CORNER.name, slowest_arc(scale), state_rows(("B@B0", "B@B1")),
                                              [XOR_B0, XOR_B1], 5.0, 2.0)
    assert ok == passed
    delay = records[0]
    assert (delay["slew"], delay["load"]) == RANGE[2]
    assert delay["worst_pct"] == pytest.approx(100 * abs(scale - 1), rel=1e-6)


def test_range_corner_without_every_state_raises():
    rows = state_rows(("B@B0", "B@B1"))
    rows = rows.drop(index=rows.index[(rows.arc == "A@B1") & (rows["round"] == 1)][0])
    with pytest.raises(CheckError, match=r"holds 1 of the 2 states of egret_xor A rise"):
        slowest_states(rows, [XOR_B0, XOR_B1])


def test_missing_unconditional_arc_fails():
    ok, records, lines = judge_slowest_states(CORNER.name, {}, state_rows(("B@B0", "B@B1")), [XOR_B0, XOR_B1],
                                              5.0, 2.0)
    assert not ok and records == []
    assert lines == [f"FAIL {CORNER.name} egret_xor/A@*/rise: no unconditional arc in the written library"]


def test_pins_with_one_state_are_not_judged_twice():
    ok, records, lines = judge_slowest_states(CORNER.name, {}, heldout(), [INV_FALL, INV_RISE], 5.0, 2.0)
    assert ok and records == [] and lines == []
