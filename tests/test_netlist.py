from pathlib import Path

import pytest

from egret.cells.netlist import Device, NetlistError, Subckt, read_subckt, spice_number

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"


def garbled(tmp_path: Path, cell: str, old: str, new: str) -> Path:
    text = (EXTRACTED / f"{cell}.spice").read_text()
    assert old in text
    path = tmp_path / f"{cell}.spice"
    path.write_text(text.replace(old, new, 1))
    return path


# PARSING

def test_nand3_devices_and_ports():
    subckt = read_subckt(EXTRACTED / "sg13g2_nand3_1.spice")
    assert subckt.name == "sg13g2_nand3_1"
    assert subckt.ports == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert len(subckt.devices) == 6
    assert subckt.devices[5] == Device("X5", "nmos", "Y", "A", "net2", "VSS", 0.74e-6, 0.13e-6)
    assert subckt.devices[0].kind == "pmos"
    assert len(subckt.caps) == 19
    assert subckt.geometries() == [("nmos", 0.74e-6, 0.13e-6), ("pmos", 1.12e-6, 0.13e-6)]


def test_inputs_and_outputs():
    cases = {
        "sg13g2_nand3_1": (["A", "B", "C"], ["Y"]),
        "sg13g2_inv_8": (["A"], ["Y"]),
        "sg13g2_mux2_1": (["A0", "A1", "S"], ["X"]),
        "sg13g2_xor2_1": (["A", "B"], ["X"]),
        "sg13g2_a21oi_2": (["A1", "A2", "B1"], ["Y"]),
        "sg13g2_nor2b_1": (["A", "B_N"], ["Y"]),
    }
    for cell, (inputs, outputs) in cases.items():
        subckt = read_subckt(EXTRACTED / f"{cell}.spice")
        assert (subckt.inputs, subckt.outputs) == (inputs, outputs), cell


def test_wire_cap_sums_every_capacitor_on_the_net():
    subckt = read_subckt(EXTRACTED / "sg13g2_nand3_1.spice")
    assert subckt.wire_cap("net3") == pytest.approx(4.82e-18 + 1.185e-17 + 6.09e-18, rel=1e-12)
    assert subckt.wire_cap("nothing") == 0.0


def test_spice_suffixes():
    assert spice_number("0.74u") == 0.74e-6
    assert spice_number("88.8f") == 88.8e-15
    assert spice_number("0.2128p") == 0.2128e-12
    assert spice_number("130n") == 130e-9
    assert spice_number("2m") == 2e-3
    assert spice_number("1MEG") == 1e6
    assert spice_number("4.7k") == 4700.0
    assert spice_number("1.5e-16") == 1.5e-16
    for text in ("0.74x", "u", "1..2", ""):
        with pytest.raises(ValueError):
            spice_number(text)


def test_continuation_line(tmp_path):
    path = garbled(tmp_path, "sg13g2_inv_8", "ad=0.2516p pd=2.16u as=0.1443p", "ad=0.2516p\n+ pd=2.16u as=0.1443p")
    assert read_subckt(path).devices[0].w == 0.74e-6


def test_supply_ports_found_in_any_case():
    subckt = Subckt("cell", ["Y", "A", "vdd", "Vss"], [], [])
    assert (subckt.power, subckt.ground) == ("vdd", "Vss")
    with pytest.raises(NetlistError, match="VDD"):
        Subckt("cell", ["Y", "A", "VSS"], [], []).power


# GARBLED NETLISTS

def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        read_subckt(tmp_path / "sg13g2_none_1.spice")


def test_device_without_w(tmp_path):
    path = garbled(tmp_path, "sg13g2_nand3_1", " w=0.74u l=0.13u", " l=0.13u")
    with pytest.raises(NetlistError, match=rf"{path.name}:6: .*no w"):
        read_subckt(path)


def test_device_without_l(tmp_path):
    path = garbled(tmp_path, "sg13g2_nand3_1", "w=1.12u l=0.13u", "w=1.12u")
    with pytest.raises(NetlistError, match=rf"{path.name}:3: .*no l"):
        read_subckt(path)


def test_unknown_model(tmp_path):
    path = garbled(tmp_path, "sg13g2_inv_8", "sg13_lv_nmos", "sg13_hv_nmos")
    with pytest.raises(NetlistError, match=rf"{path.name}:3: unknown device model"):
        read_subckt(path)


def test_unparsable_lines(tmp_path):
    cases = [
        ("Cw0 A VDD 5.3044e-16", "R0 A VDD 1k"),
        ("Cw0 A VDD 5.3044e-16", "Cw0 A VDD"),
        ("Cw0 A VDD 5.3044e-16", "Cw0 A VDD 5.3x"),
        ("w=0.74u l=0.13u", "w=0.74u l=0.13u nf"),
        ("w=0.74u l=0.13u", "w=0.74q l=0.13u"),
    ]
    for old, new in cases:
        path = garbled(tmp_path, "sg13g2_inv_8", old, new)
        with pytest.raises(NetlistError, match=rf"{path.name}:\d+: "):
            read_subckt(path)


def test_broken_structure(tmp_path):
    cases = [
        (".ends sg13g2_inv_8", ""),
        (".subckt sg13g2_inv_8 Y A VDD VSS", ""),
        (".subckt sg13g2_inv_8 Y A VDD VSS", ".subckt sg13g2_inv_8 Y A VSS"),
        (".ends sg13g2_inv_8", ".ends sg13g2_inv_8\nX99 Y A VSS VSS sg13_lv_nmos w=1u l=1u"),
        (".ends sg13g2_inv_8", ".ends\n.subckt other Y A VDD VSS\n.ends"),
    ]
    for old, new in cases:
        with pytest.raises(NetlistError, match="sg13g2_inv_8.spice"):
            read_subckt(garbled(tmp_path, "sg13g2_inv_8", old, new))
