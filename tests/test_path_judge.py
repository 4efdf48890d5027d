import math
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from egret.paths.design import PathError, read_constants, read_verilog, trace
from egret.paths.judge import INV8_CHAIN, compare, error_pct, judge_paths, path_class, pending_match
from egret.paths.report import histogram
from egret.paths.sta import Point, StaRun
from egret.paths.timing import probes_of, spice_failure
from egret.paths.wires import Net, spice_lines, wire
from egret.spice.run import Run, run_many
from path_cells import CELLS

ROOT = Path(__file__).resolve().parent.parent


def p5():
    return trace(read_verilog(ROOT / "paths" / "p5.v"), read_constants(ROOT / "paths" / "p5.sdc"), CELLS)


# PATH GATE

def table(errors, kind="", bound=10.0):
    return pd.DataFrame([{"path": "p5", "corner": "typ_1p20V_25C", "launch": "rise", "sta_ns": 1 + error / 100,
                          "spice_ns": 1.0, "error_pct": error, "path_class": kind, "bound_pct": bound}
                         for error in errors])


@pytest.mark.parametrize("error", [9.99, -9.99, 0.0])
def test_path_within_bound_passes(error):
    assert judge_paths(table([error])).passed


@pytest.mark.parametrize("error", [10.01, -10.01, math.nan])
def test_path_just_past_bound_fails(error):
    verdict = judge_paths(table([1.0, error]))
    assert not verdict.passed and verdict.lines[1].startswith("MISS")
    assert verdict.lines[0].startswith("pass")


@pytest.mark.parametrize("error, passed", [(19.99, True), (-19.99, True), (20.01, False), (-20.01, False)])
def test_inv8_chain_takes_its_class_bound(error, passed):
    verdict = judge_paths(table([error], INV8_CHAIN, 20.0))
    assert verdict.passed == passed
    assert verdict.lines[0].endswith("(bound 20 %, inv_8 chain)")


@pytest.mark.parametrize("kind, bound", [("", 20.0), (INV8_CHAIN, 10.0), ("wide chain", 10.0)])
def test_bound_that_is_not_its_class_raises(kind, bound):
    with pytest.raises(PathError, match="bound"):
        judge_paths(table([1.0], kind, bound))


def test_no_timed_path_fails():
    assert not judge_paths(table([])).passed


@pytest.mark.parametrize("name, kind", [("x1", INV8_CHAIN), ("x1e", INV8_CHAIN), ("x1f", INV8_CHAIN), ("x5", ""),
                                        ("x4", ""), ("r2", ""), ("p6", ""), ("p8", "")])
def test_class_of_each_path(name, kind):
    path = trace(read_verilog(ROOT / "paths" / f"{name}.v"), read_constants(ROOT / "paths" / f"{name}.sdc"), CELLS)
    assert path_class(path) == kind


def chain(cells):
    return SimpleNamespace(stages=[SimpleNamespace(cell=cell) for cell in cells])


@pytest.mark.parametrize("cells, kind", [
    (["sg13g2_inv_8", "sg13g2_nand3_1"] * 2, INV8_CHAIN),
    (["sg13g2_nand3_1", "sg13g2_inv_8"] * 2, INV8_CHAIN),
    (["sg13g2_xor2_1", "sg13g2_inv_8", "sg13g2_mux2_1", "sg13g2_inv_8", "sg13g2_nor2b_1"], INV8_CHAIN),
    (["sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_inv_8"], ""),
    (["sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_inv_8", "sg13g2_a21oi_2"], ""),
    (["sg13g2_inv_8", "sg13g2_nand3_1", "sg13g2_nand3_1", "sg13g2_inv_8"], ""),
    (["sg13g2_inv_8"] * 4, ""),
])
def test_class_needs_alternating_inv_8_and_unit_drive(cells, kind):
    assert path_class(chain(cells)) == kind


def test_error_is_signed_against_ngspice():
    assert error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert error_pct(0.9, 1.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("measured", [0.0, math.nan])
def test_error_against_nothing_raises(measured):
    with pytest.raises(PathError):
        error_pct(1.0, measured)


def test_pending_match_exact_pattern_and_none():
    rows = {"flow:path:ci/p5/ss_0p40V_m40C": "exact", "flow:path:release/p6/*": "pattern"}
    assert pending_match(rows, "flow:path:ci/p5/ss_0p40V_m40C") == "exact"
    assert pending_match(rows, "flow:path:release/p6/tt_0p40V_25C") == "pattern"
    assert pending_match(rows, "flow:path:ci/p6/ss_0p40V_m40C") is None


# COMPARISON

def sta_run(path, arrivals):
    """OpenSTA points whose arrival at each stage output is given per launch, inputs 1 ps after the driver."""
    points = []
    for launch, times in arrivals.items():
        points.append(Point(launch, "in", True, 0.0))
        edge, previous = launch, 0.0
        for stage, arrival in zip(path.stages, times):
            for name, value, this in ((f"{stage.instance}/{stage.pin}", previous + 0.001, edge),
                                      (f"{stage.instance}/{stage.output}", arrival, stage.output_edge(edge))):
                other = value + 1.0
                points.append(Point(launch, name, False, value,
                                    value if this == "rise" else other, value if this == "fall" else other,
                                    0.05, 0.04))
            edge, previous = stage.output_edge(edge), arrival
        points.append(Point(launch, "out", True, previous + 0.002))
    return StaRun(points, "")


def spice_record(path, stage_delays):
    """Crossings in seconds: each stage input 1 ps after the previous output, as above."""
    probes = probes_of(path)
    record, now = {}, 1e-9
    record.update({"t0": now, "a0": now - 1e-11, "b0": now + 1e-11})
    times = {"in": now}
    for stage, delay in zip(path.stages, stage_delays):
        times[f"{stage.instance}/{stage.pin}"] = now + 1e-12
        now += delay
        times[f"{stage.instance}/{stage.output}"] = now
    times["out"] = now + 2e-12
    for index, probe in enumerate(probes):
        record[f"t{index}"] = times[probe.pin]
        record[f"a{index}"], record[f"b{index}"] = times[probe.pin] - 2e-11, times[probe.pin] + 2e-11
    return record


REGIONS = {(cell, arc, edge): ("strong", 50.0) for cell, arc in
           [("sg13g2_inv_8", "A@-"), ("sg13g2_nand3_1", "A@B1C1"), ("sg13g2_nor2b_1", "A@B_N1"),
            ("sg13g2_a21oi_2", "A1@A21B10"), ("sg13g2_xor2_1", "A@B0")] for edge in ("rise", "fall")}


@pytest.mark.parametrize("slow", [1, 3])
def test_compare_times_every_stage_and_picks_the_slowest(slow):
    path = p5()
    delays = [0.10, 0.10, 0.10, 0.10, 0.10]
    delays[slow] = 0.30
    regions = dict(REGIONS)
    regions[(path.stages[slow].cell, path.stages[slow].arc, "rise")] = ("weak", 0.05)
    regions[(path.stages[slow].cell, path.stages[slow].arc, "fall")] = ("weak", 0.05)
    arrivals = [sum(delays[:number + 1]) * 1.05 for number in range(5)]
    sta = sta_run(path, {"rise": arrivals, "fall": arrivals})
    record = spice_record(path, [delay * 1e-9 for delay in delays])
    paths, stages = compare(path, "typ_1p20V_25C", sta, {"rise": record, "fall": record}, regions)

    assert [row["launch"] for row in paths] == ["rise", "fall"]
    expected = sum(delays) + 0.002
    assert paths[0]["spice_ns"] == pytest.approx(expected, rel=1e-9)
    assert paths[0]["sta_ns"] == pytest.approx(arrivals[-1] + 0.002)
    assert paths[0]["slowest"].startswith(path.stages[slow].instance) and paths[0]["region"] == "weak"
    assert len(stages) == 10
    assert [row["error_pct"] for row in stages[:5]] == pytest.approx([5.0] * 5)


def test_compare_refuses_an_edge_opensta_did_not_take():
    path = p5()
    sta = sta_run(path, {"rise": [0.1, 0.2, 0.3, 0.4, 0.5], "fall": [0.1, 0.2, 0.3, 0.4, 0.5]})
    point = sta.pin("rise", "u1/Y")
    point.rise_arrival, point.fall_arrival = point.fall_arrival, point.rise_arrival
    record = spice_record(path, [1e-10] * 5)
    with pytest.raises(PathError, match="u1/Y"):
        compare(path, "typ_1p20V_25C", sta, {"rise": record, "fall": record}, REGIONS)


# NGSPICE RECORD

def good_record(count):
    record = {"stop": 1e-9, "reached": 1e-9, "vend": 1.2}
    for index in range(count):
        record.update({f"t{index}": 1e-10, f"a{index}": 0.9e-10, f"b{index}": 1.1e-10})
    return record


def test_complete_record_passes():
    probes = probes_of(p5())
    assert spice_failure(good_record(len(probes)), probes, 1.2, "rise") == ""


@pytest.mark.parametrize("change, words", [
    ({"t3": math.nan}, "measure failed: t3"),
    ({"reached": 0.5e-9}, "transient stopped"),
    ({"vend": 0.6}, "output at 0.6 V"),
])
def test_bad_record_fails(change, words):
    probes = probes_of(p5())
    record = good_record(len(probes))
    record.update(change)
    assert words in spice_failure(record, probes, 1.2, "rise")


def test_missing_record_fails():
    assert spice_failure(None, probes_of(p5()), 1.2, "rise") == "no completion line"


def test_falling_output_must_end_low():
    probes = probes_of(p5())
    assert "output at 1.2 V" in spice_failure(good_record(len(probes)), probes, 1.2, "fall")


# HISTOGRAM

def test_histogram_counts_each_region_and_bin():
    lines = histogram(pd.Series([-12.0, -3.0, 0.5, 0.5, 11.0]), pd.Series(["weak", "strong", "weak", "moderate",
                                                                           "strong"]))
    rows = {line.split("|")[1].strip(): [int(cell) for cell in line.split("|")[2:5]] for line in lines[2:]}
    assert rows["below -10 %"] == [1, 0, 0]
    assert rows["-5 to -2 %"] == [0, 0, 1]
    assert rows["0 to 1 %"] == [1, 1, 0]
    assert rows["above 10 %"] == [0, 0, 1]
    assert sum(sum(counts) for counts in rows.values()) == 5


# WIRE AGAINST A HAND ELMORE DELAY

@pytest.mark.spice
def test_wire_delay_is_its_elmore_delay(kit, tmp_path):
    # 100 um of Metal2 into 20 fF: R (C/2 + CL) = 253.519 ohm x (8.45605 + 20) fF = 7.2141 ps
    net = wire(Net("n1", "u1:Y", ["u2:A"]))
    lines = ["* wire delay", "Vs u1_y 0 pwl(0 0 1n 0 3n 1)"] + spice_lines([net]) + [
        "Cl u2_a 0 20f", ".control", "tran 1p 5n",
        "meas tran tin when v(u1_y)=0.5 rise=1", "meas tran tout when v(u2_a)=0.5 rise=1",
        'echo "EGRET delay=$&tout tin=$&tin"', ".endc", ".end", ""]
    result, = run_many([Run("wire", "\n".join(lines))], kit, tmp_path, 1)
    record, = result.records
    assert record["delay"] - record["tin"] == pytest.approx(7.2141e-12, rel=0.02)
