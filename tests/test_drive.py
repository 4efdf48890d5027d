import math
from pathlib import Path

import numpy as np
import pytest

from egret.cells.drive import (MEASURED, RAMP, RAMP_DRIVE, RAMP_EDGE, Drive, DriveError, Edge, Wave, edge_deck,
                               edge_of, edges_of_run, load_drives, stage_edge, wave_from_crossings)
from egret.corners import Condition
from egret.devices.process import corner_point
from egret.spice.deck import render
from egret.spice.run import Run, run_many
from drives import write_ramp_drives

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
COLD = Condition(0.4, -40.0)
TT_TAU = 26.2e-9                         # inv_8 FO1 delay at tt, 0.40 V, -40 C

# two waves of equal levels and unequal shapes, every time of the first differing from the second
FIRST = Wave((0.0, 0.2, 0.5, 0.8, 1.0), (0.0, 0.3, 0.8, 1.3, 3.1))
SECOND = Wave((0.0, 0.2, 0.5, 0.8, 1.0), (0.0, 0.45, 0.9, 1.45, 1.9))
EDGE = Edge((1e-9, 3e-9), (FIRST, SECOND))


def crossings(slew=2e-9, start=1e-6):
    """Crossing times of a straight ramp of the given 20-80 time at every measured level."""
    return [start + slew * level / 0.6 for level in MEASURED]


def record(high=0.4, low=0.0, back=0.4, unit=TT_TAU, **changes):
    fields = {"high": high, "low": low, "back": back}
    for number, time in enumerate(crossings(unit, 2.5 * unit)):
        fields[f"fall_{number}"] = time
    for number, time in enumerate(crossings(unit, 13 * unit)):
        fields[f"rise_{number}"] = time
    fields.update(changes)
    return fields


# WAVES

def test_ramp_wave_is_the_straight_ramp():
    assert RAMP.span == pytest.approx(1 / 0.6, rel=1e-12)
    assert RAMP.half == pytest.approx(1 / 1.2, rel=1e-12)
    assert RAMP.time_at(0.8) - RAMP.time_at(0.2) == pytest.approx(1.0, rel=1e-12)


def test_crossings_of_a_ramp_give_the_ramp_back():
    wave = wave_from_crossings(crossings())
    assert wave.span == pytest.approx(RAMP.span, rel=1e-9)
    assert wave.half == pytest.approx(RAMP.half, rel=1e-9)
    assert wave.levels[0] == 0.0 and wave.levels[-1] == 1.0


def test_each_end_is_closed_along_its_outermost_segment():
    times = crossings()
    times[-1] += 3e-9                    # a long tail from 98 % to 99 %
    wave = wave_from_crossings(times)
    assert wave.times[-1] - wave.times[-2] == pytest.approx(wave.times[-2] - wave.times[-3], rel=1e-9)
    assert wave.times[1] == pytest.approx(wave.times[2] - wave.times[1], rel=1e-9)


def test_level_between_points_and_in_the_last_interval():
    assert FIRST.level_at(0.8 / 3.1) == pytest.approx(0.5, rel=1e-12)
    assert FIRST.level_at(2.2 / 3.1) == pytest.approx(0.9, rel=1e-12)
    assert FIRST.time_at(0.9) == pytest.approx(2.2, rel=1e-12)
    assert FIRST.half == pytest.approx(0.8, rel=1e-12)


@pytest.mark.parametrize("levels, times", [
    ((0.0, 0.2, 0.8), (0.0, 0.5, 1.5)),               # short of the far rail
    ((0.1, 0.2, 0.8, 1.0), (0.0, 0.5, 1.5, 2.0)),     # starts off the rail
    ((0.0, 0.2, 0.8, 1.0), (0.1, 0.5, 1.5, 2.0)),     # starts late
    ((0.0, 0.2, 0.8, 1.0), (0.0, 0.5, 1.6, 2.0)),     # 20-80 time not its unit
    ((0.0, 0.8, 0.2, 1.0), (0.0, 0.5, 1.5, 2.0)),     # levels out of order
    ((0.0, 0.2, 0.8, 1.0), (0.0, 0.5, 1.5, 1.5)),     # time stands still
    ((0.0, 1.0), (0.0,)),                              # a time short
])
def test_malformed_wave_is_refused(levels, times):
    with pytest.raises(DriveError):
        Wave(levels, times)


def test_crossings_out_of_order_or_missing_fail():
    times = crossings()
    times[3], times[4] = times[4], times[3]
    with pytest.raises(DriveError, match="do not rise"):
        wave_from_crossings(times)
    with pytest.raises(DriveError, match="a time at each"):
        wave_from_crossings(crossings()[:-1])
    with pytest.raises(DriveError, match="a time at each"):
        wave_from_crossings(crossings()[:-1] + [math.nan])


def test_pwl_scales_to_the_slew_and_swings_from_rail_to_rail():
    points = [float(value) for value in FIRST.pwl(1e-6, 2e-9, 0.4, 0.0).split()]
    assert points[0::2] == pytest.approx([1e-6, 1e-6 + 0.6e-9, 1e-6 + 1.6e-9, 1e-6 + 2.6e-9, 1e-6 + 6.2e-9],
                                         rel=1e-6)
    assert points[1::2] == pytest.approx([0.4, 0.32, 0.2, 0.08, 0.0], abs=1e-9)


# EDGES OVER THE SLEW

def test_edge_between_its_waves_interpolates_absolute_time_in_slew():
    # at 2 ns, halfway: 0.5 (1 ns x FIRST) + 0.5 (3 ns x SECOND) at each level, 20-80 still the slew
    wave = EDGE.wave(2e-9)
    expected = [0.5 * (1e-9 * first + 3e-9 * second) / 2e-9 for first, second in zip(FIRST.times, SECOND.times)]
    assert wave.times == pytest.approx(expected, rel=1e-12)
    assert wave.time_at(0.8) - wave.time_at(0.2) == pytest.approx(1.0, rel=1e-9)


def test_edge_in_the_last_interval_and_outside_its_slews():
    # a quarter into the interval, off both waves' slews
    times = EDGE.time_at(1.0, np.array([1.5e-9, 2.9e-9]))
    assert times[0] == pytest.approx(0.75 * 3.1e-9 + 0.25 * 5.7e-9, rel=1e-12)
    assert times[1] == pytest.approx(0.05 * 3.1e-9 + 0.95 * 5.7e-9, rel=1e-12)
    assert EDGE.span(0.5e-9) == pytest.approx(3.1, rel=1e-12)        # below the first: its shape
    assert EDGE.span(30e-9) == pytest.approx(1.9, rel=1e-12)         # above the last: its shape
    assert EDGE.half(np.array([0.5e-9, 30e-9])) == pytest.approx([0.8, 0.9], rel=1e-12)


def test_ramp_edge_is_the_ramp_at_every_slew():
    assert RAMP_EDGE.span(np.array([1e-12, 1e-6])) == pytest.approx([1 / 0.6, 1 / 0.6], rel=1e-12)
    assert RAMP_EDGE.half(3e-9) == pytest.approx(1 / 1.2, rel=1e-12)


@pytest.mark.parametrize("slews, waves, message", [
    ((1e-9,), (FIRST, SECOND), "a wave at each"),
    ((2e-9, 1e-9), (FIRST, SECOND), "positive and rise"),
    ((0.0, 1e-9), (FIRST, SECOND), "positive and rise"),
    ((1e-9, 2e-9), (FIRST, RAMP), "share their levels"),
])
def test_malformed_edge_is_refused(slews, waves, message):
    with pytest.raises(DriveError, match=message):
        Edge(slews, waves)


def test_edge_at_no_slew_is_refused():
    with pytest.raises(DriveError, match="not defined"):
        EDGE.time_at(0.5, 0.0)


def test_loads_whose_slews_fall_are_refused():
    assert edge_of([(1e-9, FIRST), (3e-9, SECOND)], "here") == EDGE
    with pytest.raises(DriveError, match="do not rise with the load"):
        edge_of([(3e-9, FIRST), (1e-9, SECOND)], "here")


def test_stage_edge_follows_the_device_turned_on():
    assert stage_edge(("nmos", 0.74e-6, 1.3e-7)) == "rise"
    assert stage_edge(("pmos", 1.12e-6, 1.3e-7)) == "fall"


def test_drive_picks_its_edge():
    drive = Drive("inv_8 chain", EDGE, RAMP_EDGE)
    assert drive.edge("rise") is EDGE and drive.edge("fall") is RAMP_EDGE
    with pytest.raises(DriveError):
        drive.edge("up")


# RECORDS OF THE CHAIN RUN

def test_record_of_a_full_swing_gives_both_edges():
    found = edges_of_run(record(), 0.4, TT_TAU, "here")
    slew, wave = found["rise"]
    assert slew == pytest.approx(TT_TAU, rel=1e-9)
    assert wave.half == pytest.approx(RAMP.half, rel=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"low": 0.03}, "rail to rail"),
    ({"back": 0.37}, "rail to rail"),
    ({"high": math.nan}, "no settled level high"),
    ({"rise_4": math.nan}, "rise edge missed a level"),
    ({f"fall_{len(MEASURED) - 1}": 12.9 * TT_TAU}, "tail runs past its window"),
])
def test_bad_record_fails(changes, message):
    with pytest.raises(DriveError, match=message):
        edges_of_run(record(**changes), 0.4, TT_TAU, "here")


def test_no_record_fails():
    with pytest.raises(DriveError, match="no record"):
        edges_of_run(None, 0.4, TT_TAU, "here")


# DRIVES.CSV

def test_drives_round_trip(tmp_path):
    path = write_ramp_drives(tmp_path, [("0p40V_m40C", "tt"), ("0p40V_m40C", "ss")])
    drives = load_drives(path)
    assert drives[("0p40V_m40C", "ss")] == RAMP_DRIVE


def test_drives_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_drives(tmp_path / "drives.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines + [lines[1]], "do not rise with the load"),
    (lambda lines: lines[:2], "lacks an edge"),
    (lambda lines: [lines[0], lines[1].replace("1.666", "1.6x66")] + lines[2:], "not a list of numbers"),
    (lambda lines: [lines[0], lines[1].replace(",rise,", ",up,")] + lines[2:], "has edge 'up'"),
    (lambda lines: [lines[0], lines[1].replace(",ramp,", ",inv_8 chain,")] + lines[2:], "two sources"),
])
def test_garbled_drives_fail(tmp_path, edit, message):
    path = write_ramp_drives(tmp_path, [("0p40V_m40C", "tt")])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(DriveError, match=message):
        load_drives(path)


# A SECOND SIMULATION OF THE MEASURED EDGE

def stage_deck(load: float, source: str) -> str:
    """A nand3_1 whose A input sits on n3 of the loaded chain, as n3 falls and the nand3_1 output rises into the
    same load; n3 is driven by the chain or by a source."""
    chain = [f"X{stage} n{stage} n{stage - 1} VDD VSS sg13g2_inv_8" for stage in range(1, 4)]
    chain += [f"Cload{stage} n{stage} 0 {load:.6e}" for stage in range(1, 5)]
    chain += [f".include {EXTRACTED / 'sg13g2_nand3_1.spice'}", "X4 n4 n3 VDD VDD VDD VSS sg13g2_nand3_1"]
    if source:
        chain = [line for line in chain if not line.startswith("X3 ")] + [f"Vn3 n3 0 pwl({source})"]
    point = corner_point("tt")
    unit = TT_TAU * (1 + load / 28e-15)
    lines = [f"tran {unit / 100:.4e} {30 * unit:.4e} 0 {unit / 100:.4e}",
             "meas tran t_in when v(n3)=0.2 fall=1",
             "meas tran t_out when v(n4)=0.2 rise=1",
             'echo "EGRET t_out=$&t_out t_in=$&t_in"']
    return render("inv_chain.sp", vdd="0.4", temp="-40", point=point.name, models=point.model_lines(),
                  netlist=EXTRACTED / "sg13g2_inv_8.spice", t0=f"{2 * unit:.4e}", t1=f"{2 * unit + 1e-9:.4e}",
                  t2=f"{100 * unit:.4e}", t3=f"{100 * unit + 1e-9:.4e}", chain="\n".join(chain),
                  points="\n".join(lines))


def delays(results) -> dict:
    return {result.key: result.records[-1]["t_out"] - result.records[-1]["t_in"] for result in results}


@pytest.mark.parametrize("load", [
    pytest.param(10e-15, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                 reason="listed miss flow:case:drive_10fF: the edge is "
                                                 "measured without a gate on the node, and at 10 fF the nand3_1's own "
                                                 "Miller kick on its input is 4.7 % of its delay")),
    100e-15,
])
def test_measured_edge_drives_a_small_gate_as_the_chain_does(kit, tmp_path, load):
    """A nand3_1 on the measured node at 0.40 V, driven by the chain, by the edge measured without it and by a
    straight ramp of the same 20-80 time; the measured edge agrees within 2 % and the ramp does not."""
    unit = TT_TAU * (1 + load / 28e-15)
    first = {result.key: result for result in run_many(
        [Run("edge", edge_deck(corner_point("tt"), COLD, EXTRACTED / "sg13g2_inv_8.spice", unit, load)),
         Run("chain", stage_deck(load, ""))], kit, tmp_path, 2)}
    slew, wave = edges_of_run(first["edge"].records[-1], 0.4, unit, "edge")["fall"]
    chained = delays([first["chain"]])["chain"]

    start = 4 * unit
    second = delays(run_many([Run("shaped", stage_deck(load, f"0 0.4 {wave.pwl(start, slew, 0.4, 0.0)}")),
                              Run("ramped", stage_deck(load, f"0 0.4 {RAMP.pwl(start, slew, 0.4, 0.0)}"))],
                             kit, tmp_path, 2))
    shaped, ramped = second["shaped"], second["ramped"]
    print(f"load {load * 1e15:g} fF: stage delay {chained:.4e} s in the chain, {shaped / chained - 1:+.2%} on the "
          f"measured edge, {ramped / chained - 1:+.2%} on the ramp")
    assert abs(shaped / chained - 1) < 0.02
    assert abs(ramped / chained - 1) > 0.02
