from pathlib import Path

import pytest

from egret.corners import Condition, CornerError, conditions, read_corners
from egret.kit import KitError, open_kit

ROOT = Path(__file__).resolve().parents[1]
CORNER = """
[[corner]]
name = "tt_0p60V_25C"
process = "{process}"
vdd = 0.60
temp = 25
"""


# KIT

def test_unknown_kit_raises():
    with pytest.raises(KitError, match="kit 'nokit'"):
        open_kit("nokit")


def test_pdk_root_without_kit_raises(tmp_path):
    with pytest.raises(KitError, match=f"'ihp-sg13g2' not found under {tmp_path}"):
        open_kit("ihp-sg13g2", pdk_root=str(tmp_path))


def test_pdk_root_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"not found under {tmp_path}"):
        open_kit("ihp-sg13g2")


def test_require_names_missing_file():
    kit = open_kit("ihp-sg13g2")
    kit.require(kit.corner_lib)
    with pytest.raises(KitError, match="missing file .*models/nothere.lib"):
        kit.require(kit.corner_lib, kit.models / "nothere.lib")


# CORNERS

def limits(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_missing_limits_raises(tmp_path):
    with pytest.raises(CornerError, match="nothere.toml: limits file missing"):
        read_corners(tmp_path / "nothere.toml")


def test_garbled_limits_raise(tmp_path):
    path = limits(tmp_path, CORNER.format(process="tt").replace("vdd = 0.60", "vdd = "))
    with pytest.raises(CornerError, match="limits.toml"):
        read_corners(path)


def test_unknown_process_raises(tmp_path):
    with pytest.raises(CornerError, match="tt_0p60V_25C has unknown process 'xx'"):
        read_corners(limits(tmp_path, CORNER.format(process="xx")))


def test_limits_without_corner_raise(tmp_path):
    with pytest.raises(CornerError, match="limits.toml: no corner"):
        read_corners(limits(tmp_path, 'kind = "models"\n'))


def test_corner_read_from_limits(tmp_path):
    corner, = read_corners(limits(tmp_path, CORNER.format(process="tt")))
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("tt_0p60V_25C", "tt", 0.6, 25.0)


def test_ci_limits():
    corners = read_corners(ROOT / "signoff" / "egret_ci.limits.toml")
    assert [(corner.name, corner.process) for corner in corners] == [
        ("typ_1p20V_25C", "tt"), ("ss_0p40V_m40C", "ss"), ("sf_0p40V_m40C", "sf")]
    assert [condition.name for condition in conditions(corners)] == ["0p40V_m40C", "1p20V_25C"]


def test_condition_name():
    assert Condition(0.6, 125).name == "0p60V_125C"
    assert Condition(0.4, -40).name == "0p40V_m40C"
