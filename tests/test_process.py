import tomllib
from pathlib import Path

import pytest

from egret.corners import PROCESSES
from egret.devices.process import ProcessPoint, all_points, training_points
from egret.kit import open_kit
from egret.spice.run import Run, run_many

ROOT = Path(__file__).resolve().parents[1]
SEEDS = (20260, 20261)


@pytest.fixture(scope="module")
def settings():
    return tomllib.loads((ROOT / "flow.toml").read_text())["process"]


def bias_deck(seed: int, analysis: str) -> str:
    point = ProcessPoint("stat", "mos_tt_stat", seed)
    return "\n".join([
        "* egret same-seed check: one NMOS at VGS = 0.5 V, VDS = 0.6 V",
        point.model_lines(),
        ".temp 25",
        "Vd d 0 0.6",
        "Vg g 0 0.5",
        "X1 d g 0 0 sg13_lv_nmos w=0.74u l=0.13u",
        ".control",
        "set wr_singlescale",
        "option numdgt=12",
        analysis,
        "wrdata current.txt i(Vd)",
        ".endc",
        ".end",
        "",
    ])


def first_current(folder: Path) -> float:
    # wrdata writes the scale then the current, one row per point
    return float((folder / "current.txt").read_text().split("\n")[0].split()[-1])


# SAME SEED

@pytest.mark.spice
def test_seed_fixes_statistical_device(tmp_path):
    runs = [Run(f"{analysis.split()[0]}_{seed}", bias_deck(seed, analysis))
            for seed in SEEDS for analysis in ("op", "tran 1p 10p")]
    results = run_many(runs, open_kit("ihp-sg13g2"), tmp_path, 4)
    current = {result.key: first_current(result.folder) for result in results}

    for seed in SEEDS:
        assert current[f"tran_{seed}"] == pytest.approx(current[f"op_{seed}"], rel=1e-9)
    assert abs(current["op_20261"] / current["op_20260"] - 1.0) > 1e-4


# POINT LISTS

def test_all_points_order_and_seeds(settings):
    points = all_points(settings)
    assert len(points) == 29
    assert [point.name for point in points[:5]] == list(PROCESSES)
    assert all(point.is_corner and point.section == f"mos_{point.name}" for point in points[:5])

    statistical = points[5:]
    assert [point.name for point in statistical] == [f"stat{index:02d}" for index in range(24)]
    assert all(point.section == "mos_tt_stat" for point in statistical)
    assert len({point.seed for point in statistical}) == 24


def test_training_points_leave_out_skewed_corners(settings):
    names = [point.name for point in training_points(settings)]
    assert names[:3] == ["tt", "ss", "ff"]
    assert "sf" not in names and "fs" not in names
    assert len(names) == 27


def test_model_lines():
    assert ProcessPoint("tt", "mos_tt").model_lines() == ".lib cornerMOSlv.lib mos_tt"
    assert ProcessPoint("stat00", "mos_tt_stat", 20260).model_lines() == \
        ".options seed=20260\n.lib cornerMOSlv.lib mos_tt_stat"
