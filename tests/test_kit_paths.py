import math
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from egret.paths.design import PathError, read_constants, read_verilog, trace
from egret.paths.judge import INV8_CHAIN
from egret.paths.kit import KIT_COLUMNS, KIT_CORNERS, kit_corner, kit_rows, write_kit_report
from path_cells import CELLS

ROOT = Path(__file__).resolve().parent.parent


def fake_kit(folder: Path, header: str | None):
    library = folder / "sg13g2_stdcell_typ_1p20V_25C.lib"
    if header is not None:
        library.write_text(f"library (sg13g2_stdcell_typ_1p20V_25C) {{\n{header}}}\n")
    return SimpleNamespace(shipped_lib=lambda name: folder / f"sg13g2_stdcell_{name}.lib")


# KIT LIBRARY OF A CORNER

def test_kit_library_at_its_own_condition(tmp_path):
    kit = fake_kit(tmp_path, "  nom_temperature : 25;\n  nom_voltage : 1.2;\n")
    corner, library = kit_corner(kit, "typ_1p20V_25C", "tt", 1.20, 25.0)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("kit_typ_1p20V_25C", "tt", 1.20, 25.0)
    assert library == tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.mark.parametrize("header, words", [
    (None, "the kit's library is missing"),
    ("  nom_temperature : 25;\n  nom_voltage : 1.08;\n", "nom_voltage is 1.08, not 1.2"),
    ("  nom_temperature : 125;\n  nom_voltage : 1.2;\n", "nom_temperature is 125, not 25"),
    ("  nom_voltage : 1.2;\n", "nom_temperature is missing"),
    ("  nom_temperature : 25;\n  nom_voltage : high;\n", "nom_voltage is high, not 1.2"),
])
def test_kit_library_missing_or_at_another_condition_fails(tmp_path, header, words):
    kit = fake_kit(tmp_path, header)
    with pytest.raises(PathError, match=words):
        kit_corner(kit, "typ_1p20V_25C", "tt", 1.20, 25.0)


def test_kit_corners_are_the_shipped_three(kit):
    assert [name for name, *_ in KIT_CORNERS] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    for entry in KIT_CORNERS:
        kit_corner(kit, *entry)


# PATH DELAY

def x1():
    return trace(read_verilog(ROOT / "paths" / "x1.v"), read_constants(ROOT / "paths" / "x1.sdc"), CELLS)


def test_kit_rows_time_the_path_from_port_to_port():
    # 14 probes: the input port, two pins a stage and the output port
    path = x1()
    last = 13
    records = {"rise": {"t0": 1.0e-9, f"t{last}": 1.5e-9, "t1": 1.2e-9},
               "fall": {"t0": 2.0e-9, f"t{last}": 2.8e-9, "t1": 2.1e-9}}
    arrivals = {"rise": 0.55, "fall": 0.72}
    sta = SimpleNamespace(pin=lambda launch, name: SimpleNamespace(arrival=arrivals[launch]) if name == "out"
                          else None)
    rows = kit_rows(path, "fast_1p32V_m40C", 28.6e-12, sta, records)
    assert [(row["launch"], row["path_class"]) for row in rows] == [("rise", INV8_CHAIN), ("fall", INV8_CHAIN)]
    assert rows[0]["spice_ns"] == pytest.approx(0.5) and rows[0]["error_pct"] == pytest.approx(10.0)
    assert rows[1]["spice_ns"] == pytest.approx(0.8) and rows[1]["error_pct"] == pytest.approx(-10.0)
    assert rows[0]["slew_ps"] == pytest.approx(28.6)


def test_kit_rows_refuse_a_missing_crossing():
    sta = SimpleNamespace(pin=lambda launch, name: SimpleNamespace(arrival=0.5))
    records = {"rise": {"t0": 1e-9, "t13": math.nan}, "fall": {"t0": 1e-9, "t13": 2e-9}}
    with pytest.raises(PathError):
        kit_rows(x1(), "typ_1p20V_25C", 44e-12, sta, records)


# REPORT

@pytest.mark.parametrize("errors, worst, past", [((-10.01, 9.99), "-10.01 %", 1), ((9.99, -10.01), "-10.01 %", 1),
                                                  ((10.01, -9.99), "+10.01 %", 1), ((-9.99, 9.98), "-9.99 %", 0)])
def test_report_takes_the_worst_of_each_class_and_counts_past_10(tmp_path, errors, worst, past):
    rows = [{"path": "x1", "corner": "fast_1p32V_m40C", "launch": launch, "path_class": INV8_CHAIN,
             "slew_ps": 28.6, "sta_ns": 1 + error / 100, "spice_ns": 1.0, "error_pct": error}
            for launch, error in zip(("rise", "fall"), errors)]
    rows.append({"path": "p5", "corner": "fast_1p32V_m40C", "launch": "rise", "path_class": "", "slew_ps": 28.6,
                 "sta_ns": 1.2, "spice_ns": 1.0, "error_pct": 20.0})
    flow = SimpleNamespace(root=tmp_path)
    taus = {name: 1e-11 for name, *_ in KIT_CORNERS}
    text = write_kit_report(flow, tmp_path / "kit.md", pd.DataFrame(rows, columns=KIT_COLUMNS), taus,
                            "now").read_text()
    line = next(line for line in text.splitlines() if line.startswith("| inv_8 chain | fast_1p32V_m40C"))
    assert f"| {worst} |" in line and line.endswith(f"| {past} of 2 |")
    assert "| other | fast_1p32V_m40C | +20.00 % | p5 | rise | 1 of 1 |" in text
