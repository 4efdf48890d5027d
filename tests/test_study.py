import math
from pathlib import Path

import pytest

from egret import bench
from egret.cells.study import (FIGURE_PCT, energy_change, ledger_cost, ledger_rows, parse_variant, spreads,
                               variant_settings, worst_changes)
from egret.cells.transient import SolverError
from egret.config import load_flow
from egret.cells.transient import Measured, Point
from egret.cells.drive import RAMP_DRIVE
from inv8_edges import INV8_FALL, INV8_RISE


def measured(index, delay, transition=1e-9, energy=1e-15, edge=INV8_RISE, load=10e-15):
    point = Point("0p40V_m40C", 0.4, -40.0, "tt", edge, 40e-9, load, 20e-9, 1, index, drive=RAMP_DRIVE)
    return Measured(point, delay=delay, transition=transition, energy=energy)


def keyed(*items):
    return {item.point.key: item for item in items}


# FIGURE CHANGES

def test_change_just_inside_and_just_past_the_bound():
    base = keyed(measured(0, 1e-6))
    inside = keyed(measured(0, 1e-6 * (1 + FIGURE_PCT / 100 * 0.99)))
    past = keyed(measured(0, 1e-6 * (1 + FIGURE_PCT / 100 * 1.01)))
    assert worst_changes(base, inside, "delay")[2]
    assert not worst_changes(base, past, "delay")[2]


def test_small_delay_has_no_floor():
    base = keyed(measured(0, 10e-12))
    assert not worst_changes(base, keyed(measured(0, 10e-12 * (1 + FIGURE_PCT / 100 * 1.01))), "delay")[2]


@pytest.mark.parametrize("first, second", [(1.001, 1.005), (1.005, 1.001)])
def test_worst_change_in_either_order(first, second):
    base = keyed(measured(0, 1e-6), measured(1, 1e-6))
    other = keyed(measured(0, first * 1e-6), measured(1, second * 1e-6))
    pct, ps, holds = worst_changes(base, other, "delay")
    assert pct == pytest.approx(0.5) and ps == pytest.approx(5000.0) and not holds


def test_point_missing_from_a_variant_fails():
    base = keyed(measured(0, 1e-6), measured(1, 1e-6))
    assert worst_changes(base, keyed(measured(0, 1e-6)), "delay") == (math.inf, math.inf, False)
    assert energy_change(base, keyed(measured(0, 1e-6))) == math.inf


def test_energy_change_over_energy_and_load():
    load, vdd = 10e-15, 0.4
    charge = load * vdd ** 2
    base = keyed(measured(0, 1e-6, energy=-charge), measured(1, 1e-6, energy=0.0))
    other = keyed(measured(0, 1e-6, energy=0.0), measured(1, 1e-6, energy=0.5 * charge))
    assert energy_change(base, other) == pytest.approx(50.0)
    assert energy_change(other, base) == pytest.approx(100.0)


def test_spread_per_arc_edge_and_figure():
    items = [measured(0, 1e-6, transition=2e-9), measured(1, math.e * 1e-6, transition=2e-9),
             measured(2, 1e-6, edge=INV8_FALL), measured(3, 1e-6, edge=INV8_FALL)]
    result = spreads(items)
    assert result[(INV8_RISE.key, "delay")] == pytest.approx(math.sqrt(0.5))
    assert result[(INV8_RISE.key, "transition")] == 0.0
    assert result[(INV8_FALL.key, "delay")] == 0.0


# VARIANTS FROM THE COMMAND LINE

def test_variant_as_written():
    assert parse_variant("short=settle:3,steps:800,method:gear") == {
        "short": {"settle": 3.0, "steps": 800, "method": "gear"}}


@pytest.mark.parametrize("text", ["short", "=settle:3", "short=window:3", "short=steps:many", "base=reltol:1e-3",
                                  "fine=steps:100"])
def test_garbled_variant(text):
    with pytest.raises(ValueError):
        parse_variant(text)


@pytest.mark.parametrize("entries, error", [({"method": "Gear"}, SolverError), ({"keep": "anything"}, SolverError),
                                            ({"reltol": 0.5}, SolverError), ({"steps": 0}, ValueError)])
def test_variant_checked_as_the_flow_is(entries, error):
    flow = load_flow(Path(__file__).resolve().parents[1], "ci")
    assert variant_settings(flow, {"settle": 3.0})[0].settle == 3.0
    with pytest.raises(error):
        variant_settings(flow, entries)


# COST FROM THE LEDGER

def test_cost_counts_only_the_rows_a_variant_added(tmp_path):
    bench.record(tmp_path, "study-base", "ngspice", [("a", 2.0, False)])
    before = len(ledger_rows(tmp_path))
    bench.record(tmp_path, "study-base", "ngspice", [("a", 0.5, False), ("b/retry1", 0.25, False), ("c", 9.0, True)])
    bench.record(tmp_path, "train", "ngspice", [("d", 4.0, False)])
    assert ledger_cost(ledger_rows(tmp_path)[before:], {"study-base"}) == (0.75, 1)
    assert ledger_rows(tmp_path / "none") == []
