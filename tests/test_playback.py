import csv
from pathlib import Path

import pytest

from egret.devices.playback import judge_playback

COLUMNS = ["condition", "point", "geometry", "vg", "ic", "id_psp", "id_ekv", "error_pct"]
GEOMETRY = "nmos_w0p74_l0p13"


def report(tmp_path: Path, points: list[tuple[str, float, float]], name: str = "playback.csv") -> Path:
    path = tmp_path / name
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for number, (point, ic, error) in enumerate(points):
            measured = 1e-6 * ic
            writer.writerow(["1p20V_25C", point, GEOMETRY, 0.3 + 0.01 * number, ic, measured,
                             measured * (1.0 + error / 100.0), error])
    return path


def judge(path: Path) -> tuple[bool, list[str]]:
    return judge_playback(path, bound_pct=25.0, ic_min=1e-3, ic_max=10.0)


# BOUND

def test_error_inside_bound_passes(tmp_path):
    passed, lines = judge(report(tmp_path, [("tt", 0.5, 24.9), ("ss", 1.0, -3.0)]))
    assert passed
    assert lines == [f"pass playback 1p20V_25C {GEOMETRY}: worst +24.9 % at tt, IC 0.5 (2 points, bound 25 %)"]


@pytest.mark.parametrize("error", [25.1, -25.1])
def test_error_past_bound_fails(tmp_path, error):
    passed, lines = judge(report(tmp_path, [("tt", 0.5, 2.0), ("ff", 2.0, error)]))
    assert not passed
    assert len(lines) == 1
    assert lines[0].startswith(f"FAIL playback 1p20V_25C {GEOMETRY}: worst {error:+.1f} % at ff")


def test_points_outside_range_ignored(tmp_path):
    points = [("tt", 1e-4, 90.0), ("tt", 1e-3, 80.0), ("tt", 10.0, -80.0), ("tt", 20.0, -90.0), ("tt", 0.61, 5.0)]
    passed, lines = judge(report(tmp_path, points))
    assert passed
    assert "worst +5.0 %" in lines[0]
    assert "(1 points," in lines[0]


# WORST PICK

@pytest.mark.parametrize("points", [
    [("tt", 0.1, 20.0), ("ss", 1.0, -24.0)],
    [("ss", 1.0, -24.0), ("tt", 0.1, 20.0)],
    [("tt", 0.1, -20.0), ("ss", 1.0, 24.0)],
    [("ss", 1.0, 24.0), ("tt", 0.1, -20.0)],
])
def test_worst_is_order_free(tmp_path, points):
    passed, lines = judge(report(tmp_path, points))
    worst = max(points, key=lambda point: abs(point[2]))
    assert passed
    assert f"worst {worst[2]:+.1f} % at ss, IC 1" in lines[0]


def test_groups_judged_apart(tmp_path):
    path = report(tmp_path, [("tt", 0.5, 30.0)])
    with path.open("a", newline="") as handle:
        csv.writer(handle).writerow(["0p40V_m40C", "tt", GEOMETRY, 0.3, 0.5, 1e-7, 1.01e-7, 1.0])
    passed, lines = judge(path)
    assert not passed
    assert [line.split()[0] for line in lines] == ["pass", "FAIL"]
    assert "0p40V_m40C" in lines[0] and "1p20V_25C" in lines[1]


# BAD REPORTS

def test_missing_report_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="playback.csv"):
        judge(tmp_path / "playback.csv")


def test_header_only_report_raises(tmp_path):
    with pytest.raises(ValueError, match="playback.csv.*empty"):
        judge(report(tmp_path, []))


def test_zero_byte_report_raises(tmp_path):
    path = tmp_path / "playback.csv"
    path.write_text("")
    with pytest.raises(ValueError, match="playback.csv"):
        judge(path)


def test_no_point_in_range_raises(tmp_path):
    path = report(tmp_path, [("tt", 1e-4, 1.0), ("tt", 12.0, 1.0)])
    with pytest.raises(ValueError, match="playback.csv: no playback point"):
        judge(path)


def test_report_without_error_column_raises(tmp_path):
    path = tmp_path / "playback.csv"
    path.write_text("condition,point,geometry,vg,ic\n1p20V_25C,tt,nmos_w0p74_l0p13,0.3,0.5\n")
    with pytest.raises(ValueError, match="playback.csv.*error_pct"):
        judge(path)
