import math
import re
from pathlib import Path

import pytest

from egret.cells.netlist import read_subckt
from egret.cells.speeds import chain_deck, chain_delays
from egret.cells.transient import Point, deck_text, judge
from egret.corners import Condition
from egret.devices.process import corner_point
from egret.liberty.build import lef_areas
from egret.liberty.static import capacitance_lines, read_static, static_deck
from flow_solver import SOLVER, STEPS
from inv8_edges import INV8_FALL, INV8_RISE
from egret.spice.run import Result, Run, SpiceError, run_many
from egret.cells.drive import EDGES, RAMP_DRIVE

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
INV8 = EXTRACTED / "sg13g2_inv_8.spice"
CONDITION = Condition(1.2, 25.0)
VDD = CONDITION.vdd
TAU = 22e-12                             # inv_8 FO1 delay at tt, 1.20 V, 25 C
DRIVE = 2e3                              # about 50 ps with the inv_8 input
STEP_AT = 100e-12
FALL_AT = 2e-9
STEP_EDGE = 1e-12
CHAIN_WINDOW = 2e-9


@pytest.fixture(scope="module")
def inv8_static(kit, tmp_path_factory):
    deck = static_deck("sg13g2_inv_8", INV8, corner_point("tt"), CONDITION, (2 * TAU,), RAMP_DRIVE, {"A": {}})
    result = run_many([Run("static", deck)], kit, tmp_path_factory.mktemp("static"), 1)[0]
    return read_static(result, ["A"], VDD, 1)


def run_records(kit, folder, key, deck):
    result = run_many([Run(key, deck)], kit, folder, 1)[0]
    assert len(result.records) == 1, f"{result.folder / 'deck.sp'}: {result.records}"
    return result.records[0]


# PIN CAPACITANCE

def resistor_deck() -> str:
    return f"""* sg13g2_inv_8 pin A charged through {DRIVE:g} Ohm
.lib cornerMOSlv.lib mos_tt
.temp {CONDITION.temp:g}
.options reltol=1e-5 abstol=1e-16 vntol=1e-7

.include {INV8}

Vvdd VDD 0 {VDD:g}
Vvss VSS 0 0
Vstep S 0 pwl(0 0 {STEP_AT:.6e} 0 {STEP_AT + STEP_EDGE:.6e} {VDD:g} {FALL_AT:.6e} {VDD:g} {FALL_AT + STEP_EDGE:.6e} 0)
Rdrive S A {DRIVE:g}
Xcell Y A VDD VSS sg13g2_inv_8
Cload Y 0 1e-15

.control
set num_threads=1
tran 0.5p {2 * FALL_AT:.6e} 0 0.5p
meas tran rise when v(a)={(1 - math.exp(-1)) * VDD:.6g} rise=1
meas tran fall when v(a)={math.exp(-1) * VDD:.6g} fall=1
echo "EGRET rise=$&rise fall=$&fall"
.endc
.end
"""


@pytest.fixture(scope="module")
def inv8_resistor(kit, tmp_path_factory):
    record = run_records(kit, tmp_path_factory.mktemp("resistor"), "resistor", resistor_deck())
    middle = STEP_EDGE / 2
    return (record["rise"] - STEP_AT - middle) / DRIVE, (record["fall"] - FALL_AT - middle) / DRIVE


@pytest.mark.spice
def test_pin_capacitance_in_the_gate_band(inv8_static):
    # 8 x (0.74 + 1.12) um x 0.13 um = 1.93 um2 of gate, about 30 fF at 15 fF/um2 (2.2 nm oxide).
    # The band allows the depletion dip below and the overlap and Miller charge above.
    rise, fall = inv8_static.rise_capacitance["A"], inv8_static.fall_capacitance["A"]
    assert rise > 0 and fall > 0
    assert 5e-15 < rise < 50e-15
    assert 5e-15 < fall < 50e-15


@pytest.mark.spice
def test_pin_capacitance_matches_a_resistor_charge(inv8_static, inv8_resistor):
    # The 63.2 % time depends on the drive, because a slow input edge lets the output deliver its Miller
    # charge before the crossing (5 kOhm reads about 32 fF). The resistor is sized so RC is near the
    # 73 ps ramp of the capacitance run.
    rc_rise, rc_fall = inv8_resistor
    assert inv8_static.rise_capacitance["A"] == pytest.approx(rc_rise, rel=0.25)
    assert inv8_static.fall_capacitance["A"] == pytest.approx(rc_fall, rel=0.25)


# LEAKAGE

def off_devices_deck() -> str:
    return f"""* off sg13_lv_nmos and on sg13_lv_pmos of sg13g2_inv_8 with A low
.lib cornerMOSlv.lib mos_tt
.temp {CONDITION.temp:g}

Vdrain D 0 {VDD:g}
Vgate G 0 0
Xn D G 0 0 sg13_lv_nmos w=0.74u l=0.13u
Vchannel P 0 {VDD:g}
Vpgate GP 0 0
Xp P GP P P sg13_lv_pmos w=1.12u l=0.13u

.control
set num_threads=1
op
echo "EGRET drain=$&i(vdrain) pgate=$&i(vpgate)"
.endc
.end
"""


@pytest.mark.spice
def test_leakage_with_input_low_matches_the_devices(kit, inv8_static, tmp_path):
    # The off NMOS drain current explains only about half of the cell's leakage (156 pW of 300 pW). The
    # rest is gate tunnelling of the on PMOS, whose gate sits VDD below its channel, so the op deck holds
    # one of those as well.
    record = run_records(kit, tmp_path, "devices", off_devices_deck())
    nmos, pmos_gate = -record["drain"], record["pgate"]
    assert nmos > 0 and pmos_gate > 0
    expected = VDD * 8 * (nmos + pmos_gate)
    vector, power = inv8_static.leakage[0]
    assert vector == {"A": 0}
    assert power == pytest.approx(expected, rel=0.3)


def test_capacitance_windows_span_the_delay_and_slew_thresholds_and_the_edge():
    slew = 3e-9
    lines = capacitance_lines(["A", "B"], {"A": {"B": 1}, "B": {"A": 0}}, VDD, (slew,), RAMP_DRIVE)
    windows = [re.search(r"meas tran (\w)_\S+ integ i\((\w+)\) from=(\S+) to=(\S+)", line) for line in lines
               if " integ " in line]
    assert [(match.group(1), match.group(2)) for match in windows] == \
        [(window, source) for source in ("vin_a", "vin_b") for _ in EDGES for window in "hqe"]
    start = 0.1 * slew
    shares = {"h": (0.0, 0.5), "q": (0.2, 0.8), "e": (0.0, 1.0)}
    for match in windows:
        low, high = shares[match.group(1)]
        assert float(match.group(3)) == pytest.approx(start + low / 0.6 * slew, rel=1e-6)
        assert float(match.group(4)) == pytest.approx(start + high / 0.6 * slew, rel=1e-6)
    stops = [float(line.split()[2]) for line in lines if line.startswith("tran ")]
    assert stops == pytest.approx([start + slew / 0.6 + start] * 4, rel=1e-6)
    edges = [line for line in lines if line.startswith("alter @vin_a[pwl]") and "e-" in line]
    assert edges[0].split()[4:6] == ["0", "0"] and edges[0].split()[-2] == "1.2"
    assert edges[1].split()[4:6] == ["0", "1.2"] and edges[1].split()[-2] == "0"
    assert "alter @vin_b[pwl] = [ 0 1.2 1 1.2 ]" in lines and "alter @vin_a[pwl] = [ 0 0 1 0 ]" in lines


# GARBLED STATIC RECORDS

SWING = 0.6 * VDD


def fake_result(folder, records):
    return Result("1p20V_25C/sg13g2_inv_8", folder, [], 0.0, False, records)


def cap_record(pin: int, slew: int, edge: int, q: float, h: float | None = None, e: float | None = None) -> dict:
    """The charges of the three windows, the one between the slew thresholds the greatest over its swing unless
    given."""
    return {"cap": float(pin), "slew": float(slew), "edge": float(edge), "stop": 1.76e-10, "reached": 1.76e-10,
            "q": q, "h": 0.9 * q * 0.5 / 0.6 if h is None else h, "e": 0.9 * q / 0.6 if e is None else e}


def static_records(**changes):
    records = {"leak0": {"leak": 0.0, "i": -2.5e-10}, "leak1": {"leak": 1.0, "i": -3.6e-10},
               "rise0": cap_record(0, 0, 0, -1.71e-14), "fall0": cap_record(0, 0, 1, 1.72e-14),
               "rise1": cap_record(0, 1, 0, -1.81e-14), "fall1": cap_record(0, 1, 1, 1.92e-14)}
    for name, change in changes.items():
        if change is None:
            del records[name]
        else:
            records[name] = {**records[name], **change}
    return list(records.values())


def test_read_static_complete(tmp_path):
    static = read_static(fake_result(tmp_path, static_records()), ["A"], VDD, 2)
    assert static.rise_capacitance == {"A": pytest.approx((1.71e-14 + 1.81e-14) / 2 / SWING)}
    assert static.fall_capacitance == {"A": pytest.approx((1.72e-14 + 1.92e-14) / 2 / SWING)}
    assert static.leakage == [({"A": 0}, pytest.approx(VDD * 2.5e-10)), ({"A": 1}, pytest.approx(VDD * 3.6e-10))]


@pytest.mark.parametrize("first, second", [("h", "e"), ("e", "h")])
def test_read_static_takes_the_greatest_window_at_each_slew(tmp_path, first, second):
    # at slew 0 one window leads the one between the slew thresholds, at slew 1 the other
    swings = {"h": 0.5 * VDD, "q": SWING, "e": VDD}
    records = static_records(rise0={first: -1.2 * 1.71e-14 / SWING * swings[first]},
                             rise1={second: -1.1 * 1.81e-14 / SWING * swings[second]},
                             fall0={second: 1.3 * 1.72e-14 / SWING * swings[second]})
    static = read_static(fake_result(tmp_path, records), ["A"], VDD, 2)
    assert static.rise_capacitance == {"A": pytest.approx((1.2 * 1.71e-14 + 1.1 * 1.81e-14) / 2 / SWING)}
    assert static.fall_capacitance == {"A": pytest.approx((1.3 * 1.72e-14 + 1.92e-14) / 2 / SWING)}


def test_read_static_takes_each_slew_and_edge_by_its_number(tmp_path):
    records = static_records()
    swapped = list(reversed(records[2:])) + records[:2]
    assert read_static(fake_result(tmp_path, swapped), ["A"], VDD, 2) == \
        read_static(fake_result(tmp_path, records), ["A"], VDD, 2)


def test_read_static_orders_vectors_by_their_number(tmp_path):
    records = [{"leak": float(number), "i": -(number + 1) * 1e-10} for number in (3, 1, 0, 2)]
    records += [cap_record(pin, 0, edge, (-1e-14, 1e-14)[edge]) for pin in (1, 0) for edge in (1, 0)]
    static = read_static(fake_result(tmp_path, records), ["A", "B"], VDD, 1)
    assert [vector for vector, _ in static.leakage] == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0},
                                                         {"A": 1, "B": 1}]
    assert [power for _, power in static.leakage] == pytest.approx([VDD * 1e-10 * n for n in (1, 2, 3, 4)])


STOP_LIMIT = 1.76e-10 * (1 - 1e-4)


@pytest.mark.parametrize("changes, cause", [
    ({"leak1": None}, "no leakage for vector 1"),
    ({"leak0": {"i": math.nan}}, "no leakage for vector 0"),
    ({"leak1": {"leak": 0.0}}, "no leakage for vector 1"),
    ({"rise1": None}, "no rise capacitance measure for pin A at slew 1"),
    ({"fall0": {"slew": 2.0}}, "no fall capacitance measure for pin A at slew 0"),
    ({"rise0": {"q": math.nan}}, "no rise capacitance measure for pin A at slew 0"),
    ({"fall1": {"q": math.nan}}, "no fall capacitance measure for pin A at slew 1"),
    ({"rise0": {"reached": math.nan}}, "no rise capacitance measure for pin A at slew 0"),
    ({"fall1": {"reached": STOP_LIMIT * (1 - 1e-6)}}, "fall capacitance transient of pin A at slew 1 stopped early"),
    ({"leak0": {"i": 0.0}}, " W in vector 0"),
    ({"leak1": {"i": 1e-10}}, "supply delivers -1.200e-10 W in vector 1"),
    ({"rise0": {"q": 1.71e-14}}, "pin A rise charge has the wrong sign at slew 0"),
    ({"fall1": {"q": -1.92e-14}}, "pin A fall charge has the wrong sign at slew 1"),
    ({"rise1": {"q": 0.0}}, "pin A rise charge has the wrong sign at slew 1"),
    ({"fall0": {"h": math.nan}}, "no fall capacitance measure for pin A at slew 0"),
    ({"rise1": {"e": math.inf}}, "no rise capacitance measure for pin A at slew 1"),
    ({"rise0": {"h": 1e-16}}, "pin A rise charge has the wrong sign at slew 0 (-1.667e-16 F from 0 to 0.5"),
    ({"fall1": {"e": -1e-16}}, "pin A fall charge has the wrong sign at slew 1 (-8.333e-17 F from 0 to 1"),
])
def test_read_static_garbled_raises(tmp_path, changes, cause):
    deck = str(tmp_path / "deck.sp")
    with pytest.raises(SpiceError, match=re.escape(deck) + ".*" + re.escape(cause)):
        read_static(fake_result(tmp_path, static_records(**changes)), ["A"], VDD, 2)


@pytest.mark.parametrize("index, name", [(0, "i"), (2, "stop"), (5, "q"), (3, "h"), (4, "e")])
def test_read_static_missing_field_raises(tmp_path, index, name):
    records = static_records()
    del records[index][name]
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "deck.sp"))):
        read_static(fake_result(tmp_path, records), ["A"], VDD, 2)


def test_read_static_limits_just_inside(tmp_path):
    changes = {"fall1": {"reached": STOP_LIMIT * (1 + 1e-6), "q": 1e-20, "h": 1e-20, "e": 1e-20},
               "rise0": {"q": -1e-20, "h": -1e-20, "e": -1e-20},
               "leak0": {"i": -1e-15}}
    static = read_static(fake_result(tmp_path, static_records(**changes)), ["A"], VDD, 2)
    assert static.rise_capacitance["A"] > 0 and static.fall_capacitance["A"] > 0
    assert static.leakage[0][1] == pytest.approx(VDD * 1e-15)


# CORNER SPEED

@pytest.mark.spice
def test_chain_tau_matches_the_cell_arc_delay(kit, inv8_static, tmp_path):
    deck = chain_deck(corner_point("tt"), CONDITION, INV8, 5, 20e-12, CHAIN_WINDOW)
    result = run_many([Run("chain", deck)], kit, tmp_path / "chain", 1)[0]
    delays = chain_delays(result.records[-1], CHAIN_WINDOW)
    assert delays is not None, f"{result.folder / 'deck.sp'}: {result.records}"
    tau = sum(delays) / 2

    # load the output with one inv_8 input and drive it with a chain stage's slew
    load = (inv8_static.rise_capacitance["A"] + inv8_static.fall_capacitance["A"]) / 2
    points = [Point(CONDITION.name, VDD, CONDITION.temp, "tt", edge, tau, load, tau, 0, index, drive=RAMP_DRIVE)
              for index, edge in enumerate((INV8_RISE, INV8_FALL))]
    subckt = read_subckt(INV8)
    text = deck_text("sg13g2_inv_8", INV8, subckt.ports, subckt.inputs, "Y", corner_point("tt"), points, STEPS, 1.0,
                     solver=SOLVER)
    arc = run_many([Run("arc", text)], kit, tmp_path / "arc", 1)[0]
    records = {int(record["point"]): record for record in arc.records}
    rise, fall = (judge(records.get(number), item, arc.folder / "deck.sp") for number, item in enumerate(points))
    assert rise.failure == "" and fall.failure == ""
    assert (rise.delay + fall.delay) / 2 == pytest.approx(tau, rel=0.3)


def chain_record(**changes):
    record = {"reached": 2e-9, "fall_in": 76.3e-12, "fall_out": 98.0e-12, "rise_in": 1.0591e-9,
              "rise_out": 1.0803e-9, "last_fall": 1.138e-9, "last_rise": 155.4e-12}
    record.update(changes)
    return record


HALF = CHAIN_WINDOW / 2


def test_chain_delays_complete():
    fall, rise = chain_delays(chain_record(), CHAIN_WINDOW)
    assert fall == pytest.approx(98.0e-12 - 76.3e-12)
    assert rise == pytest.approx(1.0803e-9 - 1.0591e-9)


def test_chain_delays_last_edges_in_either_order():
    swapped = chain_record(last_fall=155.4e-12, last_rise=1.138e-9)
    assert chain_delays(swapped, CHAIN_WINDOW) == chain_delays(chain_record(), CHAIN_WINDOW)


@pytest.mark.parametrize("name", ["reached", "fall_in", "fall_out", "rise_in", "rise_out", "last_fall", "last_rise"])
def test_chain_delays_missing_measure(name):
    assert chain_delays(chain_record(**{name: math.nan}), CHAIN_WINDOW) is None
    record = chain_record()
    del record[name]
    assert chain_delays(record, CHAIN_WINDOW) is None


@pytest.mark.parametrize("changes, settled", [
    ({"reached": CHAIN_WINDOW * (1 - 1e-4) * (1 + 1e-6)}, True),
    ({"reached": CHAIN_WINDOW * (1 - 1e-4) * (1 - 1e-6)}, False),
    ({"last_rise": HALF * (1 - 1e-6)}, True),
    ({"last_rise": HALF * (1 + 1e-6)}, False),
    ({"last_fall": HALF * (1 + 1e-6)}, True),
    ({"last_fall": HALF * (1 - 1e-6)}, False),
    ({"last_fall": CHAIN_WINDOW * (1 - 1e-6)}, True),
    ({"last_fall": CHAIN_WINDOW * (1 + 1e-6)}, False),
])
def test_chain_delays_settling_limits(changes, settled):
    delays = chain_delays(chain_record(**changes), CHAIN_WINDOW)
    assert (delays is not None) == settled


# CELL AREA

def test_lef_areas(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("VERSION 5.7 ;\n"
                   "MACRO sg13g2_inv_2\n  CLASS CORE ;\n  SIZE 2.4 BY 3.78 ;\nEND sg13g2_inv_2\n"
                   "MACRO sg13g2_inv_8\n  CLASS CORE ;\n  SIZE 4.8 BY 3.78 ;\nEND sg13g2_inv_8\n"
                   "END LIBRARY\n")
    areas = lef_areas(lef)
    assert areas == {"sg13g2_inv_2": pytest.approx(2.4 * 3.78), "sg13g2_inv_8": pytest.approx(4.8 * 3.78)}
    assert areas["sg13g2_inv_2"] == pytest.approx(9.072, rel=1e-12)


def test_lef_areas_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match=re.escape(str(tmp_path / "none.lef"))):
        lef_areas(tmp_path / "none.lef")


def test_lef_areas_garbled_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sg13g2_inv_2\n  SIZE 2.4 BY ;\nEND sg13g2_inv_2\n")
    with pytest.raises(ValueError, match=re.escape(str(lef))):
        lef_areas(lef)
