import json
from dataclasses import asdict
import math
import re
from pathlib import Path

import pytest

from egret.cells.arcs import (ArcError, find_arcs, function_of, logic_level, read_table, shortest_path,
                              truth_table, vectors, verilog_ports, verilog_table, write_arcs)
from egret.cells.netlist import Device, NetlistError, Subckt, read_subckt
from egret.spice.run import Result

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
VDD = 1.2
TEMP = 25.0


@pytest.fixture(scope="module")
def dc_tables(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc_truth")
    cells = ["sg13g2_nand3_1", "sg13g2_inv_8", "sg13g2_mux2_1", "sg13g2_xor2_1"]
    return {cell: truth_table(EXTRACTED / f"{cell}.spice", VDD, TEMP, kit, folder) for cell in cells}


def rows(table):
    return sorted((tuple(sorted(vector.items())), tuple(sorted(levels.items()))) for vector, levels in table)


def states(arcs, pin):
    return sorted((tuple(sorted(arc.side.items())), arc.sense, arc.when) for arc in arcs if arc.pin == pin)


def evaluate(function: str, vector: dict[str, int]) -> int:
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    assert re.fullmatch(r"[\w\s()]+", expression)
    return int(eval(expression, {}, {pin: bool(value) for pin, value in vector.items()}))


def nand3():
    return read_subckt(EXTRACTED / "sg13g2_nand3_1.spice")


# LOGIC LEVELS

def test_logic_level_bands():
    assert logic_level(0.9 * VDD + 1e-3, VDD, "cell", {"A": 1}) == 1
    assert logic_level(0.1 * VDD - 1e-3, VDD, "cell", {"A": 0}) == 0
    for voltage in (0.9 * VDD - 1e-3, 0.1 * VDD + 1e-3, 0.5 * VDD, math.nan):
        with pytest.raises(ArcError, match=r"cell: output at .* for A=1 B=0"):
            logic_level(voltage, VDD, "cell", {"A": 1, "B": 0})


def test_logic_level_scales_with_supply():
    assert logic_level(0.541, 0.6, "cell", {"A": 0}) == 1
    with pytest.raises(ArcError):
        logic_level(0.539, 0.6, "cell", {"A": 0})


# DC RECORDS

def fake_result(tmp_path: Path, records: list[dict]) -> Result:
    return Result("key", tmp_path, [], 0.0, False, records)


def test_read_table_levels(tmp_path):
    subckt = read_subckt(EXTRACTED / "sg13g2_inv_8.spice")
    table, volts = read_table(subckt, fake_result(tmp_path, [{"vector": 1, "out_Y": 0.01}, {"vector": 0, "out_Y": 1.19}]), VDD)
    assert table == [({"A": 0}, {"Y": 1}), ({"A": 1}, {"Y": 0})]
    assert volts == [{"Y": 1.19}, {"Y": 0.01}]


def test_read_table_missing_vector(tmp_path):
    subckt = read_subckt(EXTRACTED / "sg13g2_inv_8.spice")
    with pytest.raises(ArcError, match=r"deck.sp: no EGRET line for vector 1 \(A=1\)"):
        read_table(subckt, fake_result(tmp_path, [{"vector": 0, "out_Y": 1.19}]), VDD)


def test_read_table_garbled_records(tmp_path):
    subckt = read_subckt(EXTRACTED / "sg13g2_inv_8.spice")
    cases = [
        ([{"vector": 0, "out_Y": 1.19}, {"vector": 0, "out_Y": 1.19}], "reported twice"),
        ([{"vector": 0, "out_Y": math.nan}, {"vector": 1, "out_Y": 0.0}], "no voltage for Y"),
        ([{"vector": 0}, {"vector": 1, "out_Y": 0.0}], "no voltage for Y"),
        ([{"out_Y": 1.19}], "without a vector"),
        ([{"vector": 0, "out_Y": 0.6}, {"vector": 1, "out_Y": 0.0}], "output at 0.6 V for A=0"),
    ]
    for records, message in cases:
        with pytest.raises(ArcError, match=message):
            read_table(subckt, fake_result(tmp_path, records), VDD)


# DC AGAINST VERILOG

@pytest.mark.spice
def test_nand3_and_inv8_match_verilog(kit, dc_tables):
    for cell in ("sg13g2_nand3_1", "sg13g2_inv_8"):
        assert rows(dc_tables[cell]) == rows(verilog_table(cell, kit)), cell


@pytest.mark.spice
def test_nand3_arcs(dc_tables):
    arcs = find_arcs(nand3(), dc_tables["sg13g2_nand3_1"])
    assert [arc.pin for arc in arcs] == ["A", "B", "C"]
    for arc in arcs:
        assert arc.output == "Y"
        assert arc.sense == "negative_unate"
        assert arc.side == {pin: 1 for pin in "ABC" if pin != arc.pin}
        assert arc.when is None
    first = arcs[0].edges
    assert (first["fall"].stack, first["rise"].stack) == (3, 1)
    assert first["fall"].on_device == ("nmos", 0.74e-6, 0.13e-6)
    assert first["fall"].off_device == ("pmos", 1.12e-6, 0.13e-6)
    assert (first["fall"].nearest, first["rise"].nearest) == ("X5", "X2")
    assert arcs[2].edges["fall"].nearest == "X5"
    assert all(edge.through is None for arc in arcs for edge in arc.edges.values())


@pytest.mark.spice
def test_mux2_select_and_xor2_states_match_verilog(kit, dc_tables):
    expected = {
        ("sg13g2_mux2_1", "S"): [((("A0", 0), ("A1", 1)), "positive_unate", "!A0&A1"),
                                 ((("A0", 1), ("A1", 0)), "negative_unate", "A0&!A1")],
        ("sg13g2_xor2_1", "A"): [((("B", 0),), "positive_unate", "!B"),
                                 ((("B", 1),), "negative_unate", "B")],
        ("sg13g2_xor2_1", "B"): [((("A", 0),), "positive_unate", "!A"),
                                 ((("A", 1),), "negative_unate", "A")],
    }
    for (cell, pin), wanted in expected.items():
        subckt = read_subckt(EXTRACTED / f"{cell}.spice")
        from_dc = states(find_arcs(subckt, dc_tables[cell]), pin)
        from_verilog = states(find_arcs(subckt, verilog_table(cell, kit)), pin)
        assert from_dc == from_verilog == wanted, (cell, pin)


@pytest.mark.spice
def test_arcs_through_an_internal_stage(dc_tables):
    mux = find_arcs(read_subckt(EXTRACTED / "sg13g2_mux2_1.spice"), dc_tables["sg13g2_mux2_1"])
    for arc in mux:
        assert {edge.through for edge in arc.edges.values()} == {"net6"}
        assert arc.edges["fall"].on_device == ("nmos", 0.74e-6, 0.13e-6)
        assert arc.edges["rise"].on_device == ("pmos", 1.12e-6, 0.13e-6)

    xor = find_arcs(read_subckt(EXTRACTED / "sg13g2_xor2_1.spice"), dc_tables["sg13g2_xor2_1"])
    by_state = {(arc.pin, arc.when): arc.edges for arc in xor}
    assert by_state[("A", "!B")]["rise"].through == "net1"
    assert (by_state[("A", "!B")]["rise"].stack, by_state[("A", "!B")]["rise"].nearest) == (2, "X3")
    assert by_state[("A", "B")]["fall"].through is None
    assert (by_state[("A", "B")]["fall"].stack, by_state[("A", "B")]["fall"].nearest) == (2, "X9")


def test_nor2b_inverted_input_goes_through_its_inverter():
    subckt = read_subckt(EXTRACTED / "sg13g2_nor2b_1.spice")
    table = [(vector, {"Y": int(not vector["A"] and vector["B_N"])}) for vector in vectors(subckt.inputs)]
    arcs = {arc.pin: arc for arc in find_arcs(subckt, table)}
    assert (arcs["B_N"].sense, arcs["B_N"].side, arcs["B_N"].when) == ("positive_unate", {"A": 0}, None)
    rise, fall = arcs["B_N"].edges["rise"], arcs["B_N"].edges["fall"]
    assert (rise.through, rise.stack, rise.nearest, rise.on_device) == ("b", 2, "X5", ("pmos", 1.12e-6, 0.13e-6))
    assert (fall.through, fall.stack, fall.nearest, fall.on_device) == ("b", 1, "X2", ("nmos", 0.74e-6, 0.13e-6))
    assert arcs["A"].edges["rise"].through is None

    # the inverter that drives b, pulled down when the output rises
    assert (rise.inner.on_device, rise.inner.stack, rise.inner.through) == (("nmos", 0.55e-6, 0.13e-6), 1, None)
    assert (fall.inner.on_device, fall.inner.through) == (("pmos", 0.84e-6, 0.13e-6), None)
    assert arcs["A"].edges["rise"].inner is None


@pytest.mark.spice
def test_mux2_select_reaches_the_output_through_two_stages(dc_tables):
    mux = find_arcs(read_subckt(EXTRACTED / "sg13g2_mux2_1.spice"), dc_tables["sg13g2_mux2_1"])
    by_state = {arc.when: arc.edges for arc in mux if arc.pin == "S"}

    def chain(edge):
        nets = []
        while edge is not None:
            nets.append((edge.through, edge.on_device[0], edge.stack))
            edge = edge.inner
        return nets

    # S rising with A0=1, A1=0: sb falls, net6 rises through the sb-gated pmos, X falls
    assert chain(by_state["A0&!A1"]["fall"]) == [("net6", "nmos", 1), ("sb", "pmos", 2), (None, "nmos", 1)]
    assert chain(by_state["!A0&A1"]["rise"]) == [("net6", "pmos", 1), (None, "nmos", 2)]


def test_inner_stages_run_from_the_input(tmp_path):
    from egret.cells.edges import load_edges
    subckt = read_subckt(EXTRACTED / "sg13g2_nor2b_1.spice")
    table = [(vector, {"Y": int(not vector["A"] and vector["B_N"])}) for vector in vectors(subckt.inputs)]
    arcs = [asdict(arc) for arc in find_arcs(subckt, table)]
    path = tmp_path / "arcs.json"
    path.write_text(json.dumps({"cells": {"sg13g2_nor2b_1": {"arcs": arcs}}}))
    edges = {edge.key: edge for edge in load_edges(path, EXTRACTED, ["sg13g2_nor2b_1"])}
    rise = edges["sg13g2_nor2b_1/B_N@A0/rise"]
    assert [stage.net for stage in rise.inner] == ["b"]
    stage = rise.inner[0]
    assert (stage.on_device[0], stage.off_device[0], stage.stack, stage.fingers) == ("nmos", "pmos", 1, 1)

    # b drives the gates of one nmos and one pmos of the output stage, so its load holds both
    gates = sum(device.w for device in subckt.devices if device.gate == "b")
    assert stage.c_load > 1.6e-9 * gates
    assert edges["sg13g2_nor2b_1/A@B_N1/rise"].inner == ()


def test_fingers_are_counted_in_the_stage_not_at_the_output():
    from egret.cells.edges import drive_of
    a21oi = read_subckt(EXTRACTED / "sg13g2_a21oi_2.spice")

    # the A1 pmos of the 2x cell sits above the B1 pmos, away from Y, in two fingers
    touching = [device for device in a21oi.devices if device.gate == "A1" and device.kind == "pmos"
                and "Y" in device.channel]
    assert touching == []
    assert drive_of(a21oi, "pmos", "A1", "Y", 2) == (2, 2)

    # sb gates no nmos of the output stage, which has only the inverter on net6
    mux = read_subckt(EXTRACTED / "sg13g2_mux2_1.spice")
    assert drive_of(mux, "nmos", "sb", "net6", 2) == (2, 1)
    with pytest.raises(ValueError, match="no nmos gated by sb in the stage that drives X"):
        drive_of(mux, "nmos", "sb", "X", 1)


# BROKEN TABLES

def test_table_that_disagrees_with_the_netlist():
    subckt = nand3()
    table = [(vector, {"Y": int(all(vector.values()))}) for vector in vectors(subckt.inputs)]
    with pytest.raises(ArcError, match="switch-level outputs differ"):
        find_arcs(subckt, table)


def test_incomplete_table():
    subckt = nand3()
    table = [(vector, {"Y": int(not all(vector.values()))}) for vector in vectors(subckt.inputs)]
    with pytest.raises(ArcError, match="7 distinct vectors"):
        find_arcs(subckt, table[:-1])
    with pytest.raises(ArcError, match="does not match inputs"):
        find_arcs(subckt, [({"A": 0, "B": 0}, {"Y": 1})] + table[1:])


# SHORTEST CONDUCTING PATH

def test_shortest_path_in_either_device_order():
    single = Device("N1", "nmos", "Y", "A", "VSS", "VSS", 1e-6, 1e-7)
    upper = Device("N2", "nmos", "Y", "A", "mid", "VSS", 1e-6, 1e-7)
    lower = Device("N3", "nmos", "mid", "A", "VSS", "VSS", 1e-6, 1e-7)
    for devices in ([single, upper, lower], [upper, lower, single]):
        subckt = Subckt("cell", ["Y", "A", "VDD", "VSS"], devices, [])
        path = shortest_path(subckt, "Y", "VSS", {"A": 1, "VDD": 1, "VSS": 0}, {"A", "VDD", "VSS"})
        assert [device.name for device in path] == ["N1"]
    subckt = Subckt("cell", ["Y", "A", "VDD", "VSS"], [upper, lower], [])
    assert len(shortest_path(subckt, "Y", "VSS", {"A": 1}, {"A", "VDD", "VSS"})) == 2
    assert shortest_path(subckt, "Y", "VSS", {"A": 0}, {"A", "VDD", "VSS"}) is None


# LOGIC FUNCTION

@pytest.mark.spice
def test_function_reproduces_the_dc_tables(dc_tables):
    expected = {
        "sg13g2_nand3_1": ("Y", ["A", "B", "C"], "!A|!B|!C"),
        "sg13g2_xor2_1": ("X", ["A", "B"], "(A&!B)|(!A&B)"),
        "sg13g2_mux2_1": ("X", ["A0", "A1", "S"], "(A0&!S)|(A1&S)"),
    }
    for cell, (output, inputs, function) in expected.items():
        table = dc_tables[cell]
        assert function_of(table, inputs, output) == function
        for vector, levels in table:
            assert evaluate(function, vector) == levels[output], (cell, vector)


def test_function_of_four_inputs():
    inputs = ["A1", "A2", "B1", "B2"]
    table = [(vector, {"Y": int(not ((vector["A1"] and vector["A2"]) or (vector["B1"] and vector["B2"])))})
             for vector in vectors(inputs)]
    function = function_of(table, inputs, "Y")
    assert function.count("|") == 3
    for vector, levels in table:
        assert evaluate(function, vector) == levels["Y"]


def test_constant_output_raises():
    for level in (0, 1):
        table = [(vector, {"Y": level}) for vector in vectors(["A", "B"])]
        with pytest.raises(ArcError, match=f"constant {level}"):
            function_of(table, ["A", "B"], "Y")


# VERILOG MODEL

def test_verilog_ports(kit):
    assert verilog_ports("sg13g2_mux2_1", kit.verilog) == (["A0", "A1", "S"], ["X"])
    with pytest.raises(ArcError, match="no module sg13g2_none_1"):
        verilog_ports("sg13g2_none_1", kit.verilog)
    with pytest.raises(ArcError, match="Verilog model missing"):
        verilog_ports("sg13g2_mux2_1", Path("/nonexistent/sg13g2_stdcell.v"))


def test_missing_iverilog_raises(kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ArcError, match="iverilog is not on PATH"):
        verilog_table("sg13g2_inv_8", kit)


# ARCS FILE

@pytest.mark.spice
def test_write_arcs(kit, tmp_path):
    data = write_arcs(["sg13g2_inv_8", "sg13g2_nand3_1"], EXTRACTED, VDD, TEMP, kit, tmp_path, 2)
    assert json.loads((tmp_path / "cells" / "arcs.json").read_text()) == data
    assert (data["process"], data["vdd"], data["temp"]) == ("tt", VDD, TEMP)
    nand = data["cells"]["sg13g2_nand3_1"]
    assert (nand["inputs"], nand["outputs"], nand["function"]) == (["A", "B", "C"], ["Y"], {"Y": "!A|!B|!C"})
    assert len(nand["table"]) == 8 and len(nand["arcs"]) == 3
    assert nand["arcs"][0]["edges"]["fall"]["stack"] == 3
    assert data["cells"]["sg13g2_inv_8"]["function"] == {"Y": "!A"}


def test_write_arcs_missing_netlist(kit, tmp_path):
    with pytest.raises(NetlistError, match="sg13g2_none_1.spice: netlist missing"):
        write_arcs(["sg13g2_none_1"], EXTRACTED, VDD, TEMP, kit, tmp_path, 1)
