import csv
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from egret.cells.arcs import write_arcs
from egret.cells.edges import Stage, load_edges
from egret.cells.netlist import read_subckt
from egret.cells.transient import (INV8_C_INT, REFERENCE_LOAD, SETTLED, Point, SolverError, deck_text, guess_time,
                                   internal_energy, judge, read_solver, run_points, save_line, timing, write_failed,
                                   write_measured)
from egret.config import Flow
from egret.devices.process import corner_point
from egret.model import features as feat
from flow_solver import FLOW, SOLVER, STEPS
from inv8_edges import INV8_FALL, INV8_RISE
from egret.spice.run import Run, run_many
from egret.cells.drive import RAMP_DRIVE

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
CELLS = ["sg13g2_inv_8", "sg13g2_nand3_1"]
CONDITION = "1p20V_25C"
VDD = 1.2
TEMP = 25.0
TAU = 22e-12                             # inv_8 FO1 delay at tt, 1.20 V, 25 C
SHORT_TAU = 0.95e-12                     # window ends between the output's 80 % and 90 % points


@pytest.fixture(scope="module")
def edges(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("arcs")
    write_arcs(CELLS, EXTRACTED, VDD, TEMP, kit, folder, 2)
    return {edge.key: edge for edge in load_edges(folder / "cells" / "arcs.json", EXTRACTED, CELLS)}


def point(edge, slew, load, tau=TAU, index=0):
    return Point(CONDITION, VDD, TEMP, "tt", edge, slew, load, tau, 0, index, drive=RAMP_DRIVE)


def flow_for(kit, root, retries):
    settings = {"build": "build", "train": {"steps_per_run": STEPS, "window_retries": retries},
                "transient": FLOW["transient"]}
    return Flow(root, "ci", settings, [], kit)


def run_deck(kit, folder, key, cell, netlist, points, edit=None):
    subckt = read_subckt(netlist)
    text = deck_text(cell, netlist, subckt.ports, subckt.inputs, points[0].edge.output, corner_point("tt"), points,
                     STEPS, 1.0, solver=SOLVER)
    if edit is not None:
        text = edit(text)
    result = run_many([Run(key, text)], kit, folder, 1)[0]
    records = {int(record["point"]): record for record in result.records}
    return result, [judge(records.get(number), item, result.folder / "deck.sp") for number, item in enumerate(points)]


def complete_record(**changes):
    record = {"point": 0.0, "stop": 1e-9, "reached": 1e-9, "tin": 55e-12, "tout": 97e-12, "ta": 83e-12,
              "tb": 115e-12, "q": -8.3e-14, "i0": -3.6e-10, "iend": -4.1e-9, "vend": 1.2}
    record.update(changes)
    return record


def read_rows(path):
    with path.open() as handle:
        return list(csv.DictReader(handle))


# POINT THAT ABORTS IN A DECK

@pytest.fixture(scope="module")
def inv8_deck(kit, edges, tmp_path_factory):
    root = tmp_path_factory.mktemp("inv8")
    rise = edges["sg13g2_inv_8/A@-/rise"]
    points = [point(rise, 40e-12, 5e-15, index=0), point(rise, 40e-12, 20e-15, SHORT_TAU, index=1),
              point(rise, 40e-12, 50e-15, index=2)]
    measured = run_points(flow_for(kit, root, 0), points, "train", {"tt": corner_point("tt")}, EXTRACTED)
    return root, measured


@pytest.mark.spice
def test_short_window_fails_the_middle_point(inv8_deck):
    root, measured = inv8_deck
    assert [item.point.index for item in measured] == [0, 1, 2]
    first, middle, last = measured
    for item in (first, last):
        assert item.failure == ""
        assert 0 < item.delay < 100e-12 and 0 < item.transition < 100e-12
    assert first.delay < last.delay
    assert middle.failure.startswith("output at ") and middle.failure.endswith(" V at the window end")
    assert 0.96 < middle.fields["vend"] < 1.08
    assert math.isnan(middle.delay) and math.isnan(middle.transition) and math.isnan(middle.energy)
    assert Path(middle.deck).is_file()

    cells = root / "build" / "cells"
    write_measured(cells / "train.csv", measured)
    assert write_failed(cells / "failed.csv", measured, "train") == 1
    assert [row["index"] for row in read_rows(cells / "train.csv")] == ["0", "2"]
    failed = read_rows(cells / "failed.csv")
    assert [(row["index"], row["deck"], row["failure"]) for row in failed] == [("1", middle.deck, middle.failure)]
    assert float(failed[0]["load"]) == pytest.approx(20e-15)


def test_write_failed_keeps_other_steps(tmp_path):
    path = tmp_path / "failed.csv"
    broken = judge(None, point(INV8_RISE, 40e-12, 5e-15), tmp_path / "deck.sp")
    assert write_failed(path, [broken], "heldout") == 1
    assert write_failed(path, [], "train") == 0
    assert [(row["step"], row["failure"]) for row in read_rows(path)] == [("heldout", "no completion line")]


def absurd_max_step(text):
    lines = text.splitlines()
    middle = [number for number, line in enumerate(lines) if line.startswith("tran ")][1]
    words = lines[middle].split()
    lines[middle] = " ".join(words[:4] + ["1e-30"])
    return "\n".join(lines) + "\n"


@pytest.mark.spice
def test_failed_transient_in_the_middle_point(kit, edges, tmp_path):
    # A tran refused for its arguments (start after stop) makes no plot, so
    # the measures read the previous point's vectors. The absurd maximum step is
    # used because it aborts with "timestep too small" after the plot is made.
    rise = edges["sg13g2_inv_8/A@-/rise"]
    points = [point(rise, 40e-12, load, index=number) for number, load in enumerate((5e-15, 20e-15, 50e-15))]
    result, measured = run_deck(kit, tmp_path, "aborted", "sg13g2_inv_8", EXTRACTED / "sg13g2_inv_8.spice", points,
                                absurd_max_step)
    trans = [line for line in (result.folder / "deck.sp").read_text().splitlines() if line.startswith("tran ")]
    assert [line.endswith(" 1e-30") for line in trans] == [False, True, False]
    first, middle, last = measured
    assert first.failure == "" and last.failure == ""
    assert np.isfinite([first.delay, last.delay, first.energy, last.energy]).all()
    assert middle.failure.startswith("measure failed: ")
    assert middle.fields["reached"] < 1e-3 * middle.fields["stop"]
    assert math.isnan(middle.delay)

    write_measured(tmp_path / "train.csv", measured)
    assert write_failed(tmp_path / "failed.csv", measured, "train") == 1
    assert [row["index"] for row in read_rows(tmp_path / "train.csv")] == ["0", "2"]
    assert [row["deck"] for row in read_rows(tmp_path / "failed.csv")] == [str(result.folder / "deck.sp")]


# JUDGE

def test_judge_complete_record(tmp_path):
    item = judge(complete_record(), point(INV8_RISE, 40e-12, 50e-15), tmp_path / "deck.sp")
    assert item.failure == ""
    assert item.delay == pytest.approx(97e-12 - 55e-12)
    assert item.transition == pytest.approx(115e-12 - 83e-12)
    assert item.window == 1e-9
    assert item.deck == str(tmp_path / "deck.sp")
    swapped = judge(complete_record(ta=115e-12, tb=83e-12), point(INV8_RISE, 40e-12, 50e-15), tmp_path / "deck.sp")
    assert swapped.transition == pytest.approx(item.transition)


def test_judge_missing_completion_line(tmp_path):
    item = judge(None, point(INV8_RISE, 40e-12, 5e-15), tmp_path / "deck.sp")
    assert item.failure == "no completion line"
    assert math.isnan(item.delay) and math.isnan(item.energy)


@pytest.mark.parametrize("name", ["tin", "tout", "ta", "tb", "q", "i0", "iend", "vend", "reached"])
def test_judge_failed_measure(tmp_path, name):
    item = judge(complete_record(**{name: math.nan}), point(INV8_RISE, 40e-12, 5e-15), tmp_path / "deck.sp")
    assert item.failure == f"measure failed: {name}"
    assert math.isnan(item.delay)
    record = complete_record()
    del record[name]
    assert judge(record, point(INV8_RISE, 40e-12, 5e-15), tmp_path / "deck.sp").failure == f"measure failed: {name}"


def test_judge_reached_time(tmp_path):
    limit = 1e-9 * (1 - 1e-4)
    short = judge(complete_record(reached=limit * (1 - 1e-6)), point(INV8_RISE, 40e-12, 5e-15), tmp_path / "d.sp")
    assert short.failure.startswith("transient stopped at ")
    assert math.isnan(short.delay)
    inside = judge(complete_record(reached=limit * (1 + 1e-6)), point(INV8_RISE, 40e-12, 5e-15), tmp_path / "d.sp")
    assert inside.failure == ""


BAND = SETTLED * VDD


@pytest.mark.parametrize("edge, vend, failed", [
    (INV8_RISE, VDD - BAND - 1e-4, True), (INV8_RISE, VDD - BAND + 1e-4, False),
    (INV8_RISE, VDD + BAND + 1e-4, True), (INV8_FALL, BAND + 1e-4, True), (INV8_FALL, BAND - 1e-4, False),
    (INV8_FALL, -BAND - 1e-4, True)])
def test_judge_rail_band(tmp_path, edge, vend, failed):
    item = judge(complete_record(vend=vend), point(edge, 40e-12, 5e-15), tmp_path / "deck.sp")
    if failed:
        assert item.failure == f"output at {vend:.4g} V at the window end"
        assert math.isnan(item.delay)
    else:
        assert item.failure == ""


# ENERGY

def test_internal_energy_worked_out():
    # supply 100 fJ, leakage 2 nW for 50 ps and 5 nW for 950 ps, 50 fF at 1.2 V
    rising = internal_energy(100e-15, 2e-9, 5e-9, 50e-12, 1e-9, 50e-15, 1.2)
    assert rising == pytest.approx(100e-15 - 0.1e-18 - 4.75e-18 - 72e-15, rel=1e-12)
    assert rising == pytest.approx(27.99515e-15, rel=1e-12)
    falling = internal_energy(100e-15, 2e-9, 5e-9, 50e-12, 1e-9, 0.0, 1.2)
    assert falling == pytest.approx(99.99515e-15, rel=1e-12)


def test_judge_subtracts_the_load_only_on_a_rising_output(tmp_path):
    record = complete_record(q=-100e-15 / 1.2, i0=-2e-9 / 1.2, iend=-5e-9 / 1.2, tin=50e-12)
    rising = judge(record, point(INV8_RISE, 40e-12, 50e-15), tmp_path / "deck.sp")
    assert rising.supply_energy == pytest.approx(100e-15)
    assert (rising.leak_start, rising.leak_end) == (pytest.approx(2e-9), pytest.approx(5e-9))
    assert rising.energy == pytest.approx(27.99515e-15, rel=1e-9)
    falling = judge(complete_record(q=-100e-15 / 1.2, i0=-2e-9 / 1.2, iend=-5e-9 / 1.2, tin=50e-12, vend=0.0),
                    point(INV8_FALL, 40e-12, 50e-15), tmp_path / "deck.sp")
    assert falling.energy == pytest.approx(99.99515e-15, rel=1e-9)


@pytest.mark.spice
def test_supply_energy_of_a_rising_output(inv8_deck):
    last = inv8_deck[1][2]
    assert last.point.edge.edge == "rise" and last.point.load == 50e-15
    load_energy = 50e-15 * VDD ** 2
    assert last.supply_energy == pytest.approx(load_energy + last.energy, rel=0.1)
    assert 0 < last.energy < 0.5 * load_energy


def test_negative_supply_energy_keeps_its_sign(kit, edges, tmp_path):
    # The review's point (nand3_1 A to Y falling, 1 fF, 20 ps) draws -0.08 fJ on the schematic netlist but
    # +0.57 fJ on the extracted one, whose 0.51 fF from VDD to Y is charged by the falling output. The
    # extracted inv_8 falling output at 1 fF and 10 ps draws a negative supply energy, so it holds the case.
    fall = edges["sg13g2_inv_8/A@-/fall"]
    _, (item,) = run_deck(kit, tmp_path / "runs", "r1", "sg13g2_inv_8", EXTRACTED / "sg13g2_inv_8.spice",
                          [point(fall, 10e-12, 1e-15)])
    assert item.failure == ""
    assert item.supply_energy < 0

    scale = fall.c_int * VDD ** 2
    for value in (item.supply_energy, item.energy):
        target = feat.to_target("energy", value, None, 10e-12, scale, 1 / 1.2)
        assert target < 0
        assert feat.from_target("energy", target, None, 10e-12, scale, 1 / 1.2) == pytest.approx(value, rel=1e-12)


def test_final_leakage_is_not_read_from_a_ringing_sample(kit, edges, tmp_path):
    # The supply current rings from step to step at the window end (+-0.4 uA on this point), so the
    # final state's leakage is the mean over the window's tail. It must match a DC operating point.
    fall = edges["sg13g2_nand3_1/A@B1C1/fall"]
    _, (item,) = run_deck(kit, tmp_path / "runs", "tail", "sg13g2_nand3_1", EXTRACTED / "sg13g2_nand3_1.spice",
                          [point(fall, 2e-12, 1e-15)])
    assert item.failure == ""
    dc = f"""* nand3_1 leakage with every input high
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {EXTRACTED / "sg13g2_nand3_1.spice"}
Vvdd VDD 0 1.2
Vvss VSS 0 0
Va A 0 1.2
Vb B 0 1.2
Vc C 0 1.2
X1 Y A B C VDD VSS sg13g2_nand3_1
Cload Y 0 1e-15
.control
set num_threads=1
op
echo "EGRET i=$&i(vvdd)"
.endc
.end
"""
    result = run_many([Run("dc", dc)], kit, tmp_path / "dc", 1)[0]
    leakage = -VDD * result.records[0]["i"]
    assert leakage > 0
    assert item.leak_end == pytest.approx(leakage, rel=0.2)
    assert abs(item.energy) < 2 * abs(item.supply_energy)


# WINDOW SIZING

def test_guess_time_grows_with_load_and_stack():
    loads = [1e-15, 10e-15, 100e-15, 300e-15]
    guesses = [guess_time(point(INV8_RISE, 40e-12, load)) for load in loads]
    assert np.all(np.diff(guesses) > 0)
    assert guesses[1] == pytest.approx(TAU * (10e-15 + INV8_RISE.c_int) / (REFERENCE_LOAD + INV8_C_INT))

    # an inv_8 driving one inv_8 input is the stage tau is measured on
    own = replace(INV8_RISE, c_int=INV8_C_INT)
    assert guess_time(point(own, 40e-12, REFERENCE_LOAD)) == pytest.approx(TAU)

    # an internal stage adds its own guess, by its drive and the load of its net
    stage = Stage("n1", ("nmos", 0.74e-6, 1.3e-7), ("pmos", 1.12e-6, 1.3e-7), 1, 1, 1, 1, 5e-15)
    chained = replace(own, inner=(stage,))
    extra = TAU * 8 * 5e-15 / (REFERENCE_LOAD + INV8_C_INT)
    assert guess_time(point(chained, 40e-12, REFERENCE_LOAD)) == pytest.approx(TAU + extra)

    stacked = replace(INV8_FALL, stack=3, fingers=1)
    single = replace(INV8_FALL, stack=1, fingers=1)
    assert guess_time(point(stacked, 40e-12, 10e-15)) == pytest.approx(3 * guess_time(point(single, 40e-12, 10e-15)))
    assert guess_time(point(single, 40e-12, 10e-15)) > guess_time(point(INV8_FALL, 40e-12, 10e-15))


def test_timing_stops_after_the_ramp():
    item = point(INV8_RISE, 600e-12, 20e-15)
    start, ramp, stop = timing(item, 1.0, SOLVER.settle)
    assert (start, ramp) == (TAU, pytest.approx(1e-9))
    assert stop > start + ramp
    assert stop - start - ramp == pytest.approx(SOLVER.settle * guess_time(item))
    assert timing(item, 4.0, SOLVER.settle)[2] > stop


# DECKS OF AT MOST DECK_POINTS

def test_long_plan_is_split_into_decks_in_order(kit, monkeypatch, tmp_path):
    import egret.cells.transient as transient
    from egret.spice.run import Result

    decks = []

    def fake_run_many(runs, kit, base, jobs):
        results = []
        for run in runs:
            count = run.deck.count("EGRET point=")
            decks.append((run.key, count))
            records = [complete_record(point=float(number)) for number in range(count)]
            results.append(Result(run.key, tmp_path / run.key, [], 0.0, False, records))
        return results

    monkeypatch.setattr(transient, "run_many", fake_run_many)
    size = 2 * transient.DECK_POINTS + 2
    points = [point(INV8_RISE, 40e-12, 5e-15, index=index) for index in range(size)]
    measured = run_points(flow_for(kit, tmp_path, 0), points, "train", {"tt": corner_point("tt")}, EXTRACTED)
    assert decks == [(f"1p20V_25C/sg13g2_inv_8/tt/r0/d{number}", count)
                     for number, count in enumerate([transient.DECK_POINTS, transient.DECK_POINTS, 2])]
    assert [item.point.index for item in measured] == list(range(size))
    assert all(item.failure == "" for item in measured)


# SOLVER SETTINGS

SETTINGS = {"settle_guesses": 8.0, "timing_settle_guesses": 2.0, "copies_settle_guesses": 6.0, "step_guesses": 8.0,
            "reltol": 1e-4, "method": "trap", "keep": "all"}


def test_solver_as_written():
    solver = read_solver(SETTINGS)
    assert (solver.settle, solver.step_guesses, solver.reltol, solver.method, solver.keep) == (8.0, 8.0, 1e-4, "trap",
                                                                                                "all")
    assert read_solver(SETTINGS, "timing_settle_guesses").settle == 2.0
    assert read_solver(SETTINGS, "copies_settle_guesses").settle == 6.0
    with pytest.raises(SolverError, match="no window 'settle'"):
        read_solver(SETTINGS, "settle")


@pytest.mark.parametrize("change, window, message", [
    ({"reltol": 0.0101}, "settle_guesses", "between 0 and 0.01"), ({"reltol": 0.0}, "settle_guesses", "between 0 and"),
    ({"settle_guesses": 0.0}, "settle_guesses", "not positive"),
    ({"settle_guesses": "eight"}, "settle_guesses", "could not convert"),
    ({"step_guesses": -1.0}, "settle_guesses", "step_guesses -1.0 is not positive"),
    ({"timing_settle_guesses": 0.0}, "timing_settle_guesses", "timing_settle_guesses 0.0 is not positive"),
    ({"copies_settle_guesses": -6.0}, "copies_settle_guesses", "copies_settle_guesses -6.0 is not positive"),
    ({"method": "euler"}, "settle_guesses", "none of trap, gear"),
    ({"keep": "some"}, "settle_guesses", "none of all, measured")])
def test_solver_refuses(change, window, message):
    with pytest.raises(SolverError, match=message):
        read_solver(dict(SETTINGS, **change), window)


def test_solver_without_a_key():
    settings = dict(SETTINGS)
    del settings["method"]
    with pytest.raises(SolverError, match="no 'method'"):
        read_solver(settings)


def test_saved_vectors():
    assert save_line(["A", "B_N"], "Y", "all") == "save all"
    assert save_line(["A", "B_N"], "Y", "measured") == "save v(a) v(b_n) v(y) vvdd#branch"
    assert save_line(["A"], "Y", "measured", 2) == "save v(a_0) v(y_0) vvdd_0#branch v(a_1) v(y_1) vvdd_1#branch"


@pytest.mark.spice
def test_timing_run_ends_sooner_and_measures_the_same(kit, tmp_path):
    """A run that keeps delay and slew alone ends its window sooner on the same time points, so both figures
    agree to the last digit and its energy, which the shorter window cannot hold, is not kept."""
    points = [point(INV8_RISE, 40e-12, 5e-15, index=0), point(INV8_FALL, 400e-12, 50e-15, index=1)]
    flow = flow_for(kit, tmp_path, 0)
    full = run_points(flow, points, "train", {"tt": corner_point("tt")}, EXTRACTED)
    timing_only = run_points(flow, points, "heldout", {"tt": corner_point("tt")}, EXTRACTED, timing_only=True)
    assert FLOW["transient"]["timing_settle_guesses"] < FLOW["transient"]["settle_guesses"]
    for long, short in zip(full, timing_only):
        assert not long.failure and not short.failure
        assert short.window < long.window
        assert (short.delay, short.transition) == (long.delay, long.transition)
        assert math.isfinite(long.energy) and math.isnan(short.energy) and math.isnan(short.leak_end)
