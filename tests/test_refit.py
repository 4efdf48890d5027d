import io
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest
from test_ekv import DEVICES, GRID, SHAPE, sweep

from egret.devices.sweep import fit_all, kept_rows

CONDITIONS = sorted(DEVICES)


def sweeps_file(folder, scale: dict):
    rows = []
    for condition in CONDITIONS:
        values = DEVICES[condition]
        voltages, currents = sweep(condition, GRID[GRID <= values["vdd"] + 0.2])
        for drain in ("full", "half"):
            for vgs, current in zip(voltages, currents):
                rows.append({"condition": condition, "point": "tt", "geometry": "nmos_w0p74_l0p13",
                             "kind": "nmos", "drain": drain, "vdd": values["vdd"], "temp": values["temp"],
                             "w": SHAPE.w, "l": SHAPE.l, "vgs": vgs, "id": current * scale.get(condition, 1.0)})
    devices = folder / "devices"
    devices.mkdir(exist_ok=True)
    pd.DataFrame(rows).to_csv(devices / "sweeps.csv", index=False)


def flow_in(folder):
    return SimpleNamespace(build=folder, section=lambda name: {"min_fit_points": 20})


def test_refit_of_one_condition_keeps_the_other_rows(tmp_path):
    sweeps_file(tmp_path, {})
    out = fit_all(flow_in(tmp_path))
    before = out.read_text().splitlines()

    # the refit sees a stronger device at 0.40 V only
    sweeps_file(tmp_path, {"0p40V_m40C": 2.0})
    fit_all(flow_in(tmp_path), "0p40V_m40C")
    after = out.read_text().splitlines()
    assert after[0] == before[0] and len(after) == len(before)
    old = {line.split(",")[0]: line for line in before[1:]}
    new = {line.split(",")[0]: line for line in after[1:]}
    assert new["1p20V_25C"] == old["1p20V_25C"]
    specific = {name: pd.read_csv(io.StringIO("\n".join(lines))).set_index("condition")["is"]
                for name, lines in (("before", before), ("after", after))}
    assert specific["after"]["0p40V_m40C"] == pytest.approx(2.0 * specific["before"]["0p40V_m40C"], rel=0.02)


def test_refit_needs_the_full_report(tmp_path):
    with pytest.raises(FileNotFoundError, match="needs the full report"):
        kept_rows(tmp_path / "ekv.csv", "0p40V_m40C")


def test_refit_of_a_condition_the_report_lacks(tmp_path):
    path = tmp_path / "ekv.csv"
    path.write_text("condition,point\n1p20V_25C,tt\n")
    with pytest.raises(ValueError, match="holds no row of 0p40V_m40C"):
        kept_rows(path, "0p40V_m40C")
    assert kept_rows(path, None) == []


def test_refit_of_a_condition_without_sweeps(tmp_path):
    sweeps_file(tmp_path, {})
    fit_all(flow_in(tmp_path))
    rows = np.genfromtxt(tmp_path / "devices" / "ekv.csv", delimiter=",", dtype=str)
    rows[1:, 0] = np.where(rows[1:, 0] == "0p40V_m40C", "0p60V_25C", rows[1:, 0])
    np.savetxt(tmp_path / "devices" / "ekv.csv", rows, delimiter=",", fmt="%s")
    with pytest.raises(ValueError, match="no sweep of condition 0p60V_25C"):
        fit_all(flow_in(tmp_path), "0p60V_25C")
