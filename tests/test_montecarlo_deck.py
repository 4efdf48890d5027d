import os
from dataclasses import replace
from pathlib import Path

import pytest

from egret.cells.arcs import write_arcs
from egret.cells.edges import load_edges
from egret.cells.netlist import read_subckt
from egret.cells.transient import Point, deck_text, judge, retry_shift
from egret.devices.process import ProcessPoint
from egret.spice.run import Run, run_many
from egret.cells.drive import RAMP_DRIVE
from flow_solver import COPIES_SOLVER, SOLVER, STEPS, TIMING_SOLVER
from inv8_edges import INV8_FALL, INV8_RISE

JOBS = int(os.environ.get("EGRET_JOBS") or len(os.sched_getaffinity(0)))
EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
NETLIST = EXTRACTED / "sg13g2_inv_8.spice"
TAU = 20e-9                              # inv_8 FO1 delay at tt, 0.40 V, -40 C


def sample(seed: int) -> ProcessPoint:
    return ProcessPoint(f"s{seed}", "mos_tt_mismatch", seed)


def points(process, edges):
    return [Point("0p40V_m40C", 0.4, -40.0, process.name, edge, 2 * TAU, 10e-15, TAU, 3, number, drive=RAMP_DRIVE)
            for number, edge in enumerate(edges)]


def deck(process, edges):
    subckt = read_subckt(NETLIST)
    return deck_text("sg13g2_inv_8", NETLIST, subckt.ports, subckt.inputs, "Y", process, points(process, edges),
                     STEPS, 1.0, solver=SOLVER)


@pytest.fixture(scope="module")
def runs(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("montecarlo")
    plan = {"first": (41000, [INV8_RISE, INV8_FALL, INV8_RISE]),
            "again": (41000, [INV8_RISE, INV8_FALL, INV8_RISE]),
            "other": (41001, [INV8_RISE, INV8_FALL, INV8_RISE])}
    texts = {key: deck(sample(seed), edges) for key, (seed, edges) in plan.items()}
    results = run_many([Run(key, text) for key, text in texts.items()], kit, folder, JOBS)
    out = {}
    for result in results:
        seed, edges = plan[result.key]
        records = {int(record["point"]): record for record in result.records}
        measured = [judge(records.get(number), point, result.folder / "deck.sp")
                    for number, point in enumerate(points(sample(seed), edges))]
        assert not [item.failure for item in measured if item.failure]
        out[result.key] = (records, measured, texts[result.key])
    return out


def test_deck_sets_the_seed_before_the_netlist_and_never_resets(runs):
    text = runs["first"][2]
    lines = [line.strip() for line in text.splitlines() if not line.startswith("*")]
    assert lines.index(".options seed=41000") < lines.index(".lib cornerMOSlv.lib mos_tt_mismatch")
    assert not any(line.split()[:1] == ["reset"] for line in lines)
    assert not any("rndseed" in line for line in lines)


def test_mismatch_needs_a_seed():
    with pytest.raises(ValueError, match="needs a seed"):
        deck(ProcessPoint("nominal", "mos_tt_mismatch"), [INV8_RISE])


@pytest.mark.spice
def test_same_seed_same_figures_to_the_last_digit(runs):
    assert runs["first"][0] == runs["again"][0]


@pytest.mark.spice
def test_other_seed_other_figures(runs):
    first, other = runs["first"][1], runs["other"][1]
    for number in range(3):
        assert first[number].delay != other[number].delay
        assert first[number].transition != other[number].transition


@pytest.mark.spice
def test_first_measurement_repeated_at_the_end(runs):
    """alter keeps the draw: the deck's first point, run again after the other edge, is unchanged."""
    records = runs["first"][0]
    for name in ("tin", "tout", "ta", "tb"):
        assert records[2][name] == records[0][name]
    measured = runs["first"][1]
    assert measured[2].delay == measured[0].delay
    assert measured[2].transition == measured[0].transition


@pytest.mark.spice
def test_retry_window_at_the_same_step_measures_the_same(kit, tmp_path):
    """A retried sample runs a window four times as long with four times the steps, and must agree."""
    process = sample(41007)
    subckt = read_subckt(NETLIST)
    plan = points(process, [INV8_RISE, INV8_FALL])
    runs = [Run(f"stretch{stretch}", deck_text("sg13g2_inv_8", NETLIST, subckt.ports, subckt.inputs, "Y", process,
                                               plan, STEPS * stretch, float(stretch), solver=SOLVER))
            for stretch in (1, 4)]
    measured = {}
    for result in run_many(runs, kit, tmp_path, JOBS):
        records = {int(record["point"]): record for record in result.records}
        measured[result.key] = [judge(records.get(number), point, result.folder / "deck.sp")
                                for number, point in enumerate(plan)]
    for first, stretched in zip(measured["stretch1"], measured["stretch4"]):
        assert not first.failure and not stretched.failure
        assert stretched.delay == pytest.approx(first.delay, rel=1e-6)
        assert stretched.transition == pytest.approx(first.transition, rel=1e-6)


# COPIES OF THE CELL IN ONE DECK

def copies_deck(process, edges, copies):
    subckt = read_subckt(NETLIST)
    return deck_text("sg13g2_inv_8", NETLIST, subckt.ports, subckt.inputs, "Y", process, points(process, edges),
                     STEPS, 1.0, solver=SOLVER, copies=copies)


def test_copies_only_of_a_mismatch_sample():
    with pytest.raises(ValueError, match="differ only by their mismatch"):
        copies_deck(ProcessPoint("tt", "mos_tt"), [INV8_RISE], 3)


@pytest.mark.spice
def test_first_copy_holds_the_one_cell_draw(kit, tmp_path, runs):
    """Copy 0 of a deck repeats the one-cell deck of the same seed to the last digit, the others draw anew."""
    result = run_many([Run("copies", copies_deck(sample(41000), [INV8_RISE, INV8_FALL, INV8_RISE], 3))], kit,
                      tmp_path, 1)[0]
    records = {(int(record["point"]), int(record["copy"])): record for record in result.records}
    assert len(records) == 9
    one = runs["first"][0]
    for number in range(3):
        for name in ("tin", "tout", "ta", "tb"):
            assert records[(number, 0)][name] == one[number][name]
        assert records[(number, 1)]["tout"] != one[number]["tout"]
        assert records[(number, 2)]["tout"] not in (one[number]["tout"], records[(number, 1)]["tout"])
    for copy in range(3):
        assert records[(2, copy)]["tout"] == records[(0, copy)]["tout"]


@pytest.mark.spice
def test_first_of_ten_copies_of_a_two_stage_cell(kit, tmp_path):
    """Ten copies share one time grid, so copy 0 of mux2_1 repeats its one-cell deck to a part in 10^4."""
    write_arcs(["sg13g2_mux2_1"], EXTRACTED, 0.4, -40.0, kit, tmp_path / "arcs", 1)
    edges = load_edges(tmp_path / "arcs" / "cells" / "arcs.json", EXTRACTED, ["sg13g2_mux2_1"])[:2]
    netlist = EXTRACTED / "sg13g2_mux2_1.spice"
    subckt = read_subckt(netlist)
    process = sample(41000)
    plan = [Point("0p40V_m40C", 0.4, -40.0, process.name, edge, 2 * TAU, 10e-15, TAU, 3, 0, drive=RAMP_DRIVE) for edge in edges]
    texts = {copies: deck_text("sg13g2_mux2_1", netlist, subckt.ports, subckt.inputs, edges[0].output, process, plan,
                               STEPS, 1.0, solver=COPIES_SOLVER, copies=copies) for copies in (0, 10)}
    results = {result.key: result for result in run_many([Run(f"c{copies}", text) for copies, text in texts.items()],
                                                          kit, tmp_path / "runs", JOBS)}
    one = {int(record["point"]): judge(record, plan[int(record["point"])], Path("deck.sp"))
           for record in results["c0"].records}
    copies = [record for record in results["c10"].records]
    assert len(copies) == 20
    for record in copies:
        number, copy = int(record["point"]), int(record["copy"])
        measured = judge(record, plan[number], Path("deck.sp"))
        assert not measured.failure and not one[number].failure
        if copy == 0:
            assert measured.delay == pytest.approx(one[number].delay, rel=1e-4)
            assert measured.transition == pytest.approx(one[number].transition, rel=1e-4)
        else:
            assert abs(measured.delay / one[number].delay - 1) > 1e-3


# A RETRY OFF THE FIRST WINDOW'S TIME GRID

@pytest.mark.spice
def test_retry_after_a_timestep_abort_at_the_ramp_corner_measures(kit, tmp_path):
    """A score point at typ_1p20V_25C whose first window aborted here where the ramp starts (ngspice, timestep
    too small), so its retry, on the same step, moves the ramp off the first grid. Whether the first window
    aborts turns on rounding inside ngspice, so only the retry is held to a measurement."""
    netlist = EXTRACTED / "sg13g2_inv_8.spice"
    subckt = read_subckt(netlist)
    edge = replace(INV8_FALL, c_int=1.768981e-14)       # the extracted output capacitance sets the step
    point = Point("1p20V_25C", 1.2, 25.0, "tt", edge, 6.123639884979909e-11, 2.0444912034152017e-15, 2.20525e-11, 3, 0, drive=RAMP_DRIVE)
    other = replace(point, slew=1.812112754528827e-10, load=2.3906583527648053e-13, index=1)
    text = deck_text("sg13g2_inv_8", netlist, subckt.ports, subckt.inputs, "Y", ProcessPoint("tt", "mos_tt"),
                     [point, other], STEPS * 4, 4.0, solver=TIMING_SOLVER, shift=retry_shift(1, 3))
    result = run_many([Run("retry", text)], kit, tmp_path, 1)[0]
    records = {int(record["point"]): record for record in result.records}
    retried = judge(records.get(0), point, result.folder / "deck.sp")
    assert not retried.failure
    assert retried.delay > 0 and 0 < retried.transition < 2 * point.slew


@pytest.mark.parametrize("retries", [1, 3])
def test_every_retry_moves_the_ramp_by_its_own_share_of_a_step(retries):
    shares = [retry_shift(attempt, retries) for attempt in range(retries + 1)]
    assert shares[0] == 0.0 and len(set(shares)) == retries + 1 and max(shares) < 1.0
    point = Point("1p20V_25C", 1.2, 25.0, "tt", INV8_FALL, 60e-12, 2e-15, 22e-12, 3, 0, drive=RAMP_DRIVE)
    subckt = read_subckt(EXTRACTED / "sg13g2_inv_8.spice")
    waves = []
    for attempt in range(retries + 1):
        text = deck_text("sg13g2_inv_8", EXTRACTED / "sg13g2_inv_8.spice", subckt.ports, subckt.inputs, "Y",
                         ProcessPoint("tt", "mos_tt"), [point], STEPS, 1.0, solver=TIMING_SOLVER,
                         shift=retry_shift(attempt, retries))
        waves.append(next(line for line in text.splitlines() if line.startswith("alter @vin_a[pwl]")))
    assert len(set(waves)) == retries + 1
