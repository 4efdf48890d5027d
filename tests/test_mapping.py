import re
from pathlib import Path

import pytest

from egret.report.mapping import MODELS_CORNER, judge_mapping, map_library

ROOT = Path(__file__).resolve().parent.parent
SIX = ROOT / "tests" / "cases" / "mapping_six.lib"
DESIGN = ROOT / "synth" / "small_design.v"
SCRIPT = ROOT / "synth" / "map.abc"
SIX_CELLS = {"sg13g2_nand3_1", "sg13g2_a21oi_2", "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_nor2b_1", "sg13g2_inv_8"}
TT = "tt_0p90V_25C"
SF = "sf_0p40V_m40C"

pytestmark = pytest.mark.spice


@pytest.fixture
def models(kit):
    return kit.shipped_lib(MODELS_CORNER)


def without_cell(text, name):
    start = text.index(f"  cell ({name})")
    end = text.index("\n  }\n", start) + len("\n  }\n")
    return text[:start] + text[end:]


def library(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def and3_library(tmp_path):
    text = SIX.read_text()
    assert text.count('"!(A*B*C)"') == 1
    return library(tmp_path, "nand3_as_and3.lib", text.replace('"!(A*B*C)"', '"(A*B*C)"'))


# SIX-CELL LIBRARY

def test_six_cell_library_maps_and_proves(tmp_path, models):
    result = map_library(SIX, DESIGN, SCRIPT, tmp_path / "run", models)
    assert result.mapped and result.proved, result.reason
    assert result.log == tmp_path / "run" / "mapping.log" and result.log.exists()
    assert (tmp_path / "run" / "mapping.ys").exists()


def test_stat_counts_name_only_the_six_cells(tmp_path, models):
    result = map_library(SIX, DESIGN, SCRIPT, tmp_path, models)
    assert result.mapped, result.reason
    assert result.cells and set(result.cells) <= SIX_CELLS
    assert max(result.cells.values()) > 0
    placed = re.findall(r"^\s*(sg13g2_\w+) ", (tmp_path / "mapped.v").read_text(), re.MULTILINE)
    assert sum(result.cells.values()) == len(placed)


# BROKEN LIBRARIES

# Without nor2b_1 the classic mapper stops with "Could not match both phases of AIG node".
def test_library_without_nor2b_fails_to_map(tmp_path, models):
    path = library(tmp_path, "no_nor2b.lib", without_cell(SIX.read_text(), "sg13g2_nor2b_1"))
    result = map_library(path, DESIGN, SCRIPT, tmp_path / "run", models)
    assert not result.mapped and not result.proved
    assert str(path) in result.reason
    assert "mapping failed" in result.reason


def test_wrong_function_fails_the_proof(tmp_path, models):
    path = and3_library(tmp_path)
    result = map_library(path, DESIGN, SCRIPT, tmp_path / "run", models)
    assert result.mapped, result.reason
    assert not result.proved
    assert str(path) in result.reason
    assert "not proven equal" in result.reason


def test_missing_liberty_fails(tmp_path, models):
    path = tmp_path / "absent.lib"
    result = map_library(path, DESIGN, SCRIPT, tmp_path / "run", models)
    assert not result.mapped and not result.proved
    assert str(path) in result.reason and "missing" in result.reason


@pytest.mark.parametrize("text", [SIX.read_text()[:6000] + "\n}} ( pin (Y { function : \n",
                                  "not a library at all\n"], ids=["truncated", "plain text"])
def test_garbled_liberty_fails(tmp_path, models, text):
    path = library(tmp_path, "garbled.lib", text)
    result = map_library(path, DESIGN, SCRIPT, tmp_path / "run", models)
    assert not result.mapped and not result.proved
    assert str(path) in result.reason


def test_missing_design_fails(tmp_path, models):
    design = tmp_path / "absent.v"
    result = map_library(SIX, design, SCRIPT, tmp_path / "run", models)
    assert not result.mapped and not result.proved
    assert str(design) in result.reason and "missing" in result.reason


def test_missing_yosys_fails(tmp_path, models, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = map_library(SIX, DESIGN, SCRIPT, tmp_path / "run", models)
    assert not result.mapped and not result.proved
    assert "yosys not found" in result.reason


# EVERY WRITTEN LIBRARY

@pytest.mark.parametrize("failing_first", [False, True])
def test_one_failing_library_fails_the_verdict(tmp_path, models, failing_first):
    bad = and3_library(tmp_path)
    order = [(SF, bad), (TT, SIX)] if failing_first else [(TT, SIX), (SF, bad)]
    verdict = judge_mapping(dict(order), DESIGN, SCRIPT, tmp_path / "mapping", models)
    assert not verdict.passed
    failed = [line for line in verdict.lines if line.startswith("FAIL")]
    assert len(failed) == 1
    assert failed[0].startswith(f"FAIL {SF}: {bad}")
    assert any(line.startswith(f"pass {TT}:") for line in verdict.lines)


def test_left_out_corner_is_reported_not_mapped(tmp_path, models):
    verdict = judge_mapping({TT: SIX, SF: None}, DESIGN, SCRIPT, tmp_path, models)
    assert verdict.passed, verdict.lines
    assert f"not written {SF}: left out, nothing to map" in verdict.lines
    assert (tmp_path / TT / "mapping.log").exists()
    assert not (tmp_path / SF).exists()


def test_no_written_library_is_said(tmp_path):
    verdict = judge_mapping({SF: None}, DESIGN, SCRIPT, tmp_path)
    assert verdict.passed
    assert verdict.lines == [f"not written {SF}: left out, nothing to map", "no library written, so none was mapped"]
