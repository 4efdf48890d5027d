import math
import os
from pathlib import Path

import numpy as np
import pytest

from egret.cells.netlist import read_subckt
from egret.cells.transient import Point, deck_text, judge
from egret.devices.process import ProcessPoint, corner_point
from egret.devices.sweep import Geometry, read_sweep, sweep_deck
from egret.model.sigma import MISMATCH_FILE, pelgrom_coefficients, sigma_vt, spread
from egret.spice.run import Run, run_many
from flow_solver import SOLVER, STEPS
from inv8_edges import INV8_FALL

JOBS = int(os.environ.get("EGRET_JOBS") or len(os.sched_getaffinity(0)))
NETLIST = Path(__file__).resolve().parents[1] / "build" / "extracted" / "sg13g2_inv_8.spice"
VDD, TEMP = 0.4, -40.0
TAU = 20e-9                              # inv_8 FO1 delay at tt, 0.40 V, -40 C
SLEW, LOAD = 10e-9, 300e-15              # fast input, heavy load: the NMOS drive sets the delay
SAMPLES = 50
SEED_BASE = 90000                        # apart from every flow set
NMOS = Geometry("nmos", 0.74e-6, 0.13e-6)


def gm_over_id_by_sweep(kit, folder) -> float:
    """gm/ID of one inv_8 NMOS finger at VGS = VDS = VDD, from a PSP sweep by central difference."""
    settings = {"reltol": 1e-6, "vgs_overdrive": 0.2, "vgs_step": 0.005}
    result = run_many([Run("sweep", sweep_deck(corner_point("tt"), VDD, TEMP, [NMOS], settings))], kit, folder, 1)[0]
    sweep = read_sweep(result.folder / "sweep.txt", [NMOS])
    vgs, current = sweep["vgs"], sweep[(NMOS.name, "full")]
    at = int(np.argmin(np.abs(vgs - VDD)))
    assert abs(vgs[at] - VDD) < 1e-9
    return (math.log(current[at + 1]) - math.log(current[at - 1])) / (vgs[at + 1] - vgs[at - 1])


def delay_spread(kit, folder) -> float:
    subckt = read_subckt(NETLIST)
    runs, plans = [], {}
    for sample in range(SAMPLES):
        process = ProcessPoint(f"cross{sample:02d}", "mos_tt_mismatch", SEED_BASE + sample)
        point = Point("0p40V_m40C", VDD, TEMP, process.name, INV8_FALL, SLEW, LOAD, TAU, 3, sample)
        plans[process.name] = point
        runs.append(Run(process.name, deck_text("sg13g2_inv_8", NETLIST, subckt.ports, subckt.inputs, "Y", process,
                                                [point], STEPS, 1.0, solver=SOLVER)))
    delays = []
    for result in run_many(runs, kit, folder, JOBS):
        records = {int(record["point"]): record for record in result.records}
        measured = judge(records.get(0), plans[result.key], result.folder / "deck.sp")
        assert not measured.failure, measured.failure
        delays.append(measured.delay)
    return spread(delays)


@pytest.mark.spice
def test_inv8_delay_sigma_against_gm_over_id_times_sigma_vt(kit, tmp_path):
    """Hand cross-check: sigma/mu of inv_8's falling delay where its NMOS drive sets it, against
    sigma(VT0) of the eight NMOS fingers times their gm/ID, within a factor of 1.5."""
    gm_over_id = gm_over_id_by_sweep(kit, tmp_path / "sweep")
    sigma = sigma_vt(pelgrom_coefficients(kit.models / MISMATCH_FILE)["nmos"], NMOS.w, NMOS.l, 8)
    expected = gm_over_id * sigma
    measured = delay_spread(kit, tmp_path / "samples")
    assert 25 < gm_over_id < 45
    assert 1 / 1.5 <= measured / expected <= 1.5, (measured, gm_over_id, sigma)
