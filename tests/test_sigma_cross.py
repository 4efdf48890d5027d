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
from egret.cells.drive import RAMP_DRIVE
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

# The passing slow edge is far beyond the flow's tables. At 60 tau (1.6 us), the slowest index point, the output
# still lags its DC curve by about 80 mV of input, where the PMOS is already off, so sigma(delay) follows the
# NMOS VT0 alone and comes out 1.9 times sigma(VM) over the ramp rate. That case stays in as a listed miss.
SLOW_SLEW, SMALL_LOAD = 52e-6, 1e-15     # about 2000 tau of 26 ns
TABLE_SLEW = 1.56e-6                     # 60 tau, the slowest index point
SLOW_SAMPLES = 50
SLOW_SEED_BASE = 91000                   # apart from every flow set and from SEED_BASE
VM_STEP = 0.5e-3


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
        point = Point("0p40V_m40C", VDD, TEMP, process.name, INV8_FALL, SLEW, LOAD, TAU, 3, sample, drive=RAMP_DRIVE)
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


def with_sweep(deck: str, vdd: float) -> str:
    """The deck with a DC sweep of the input ahead of its transient, which keeps the sweep's mismatch draw."""
    head, marker, tail = deck.partition("alter @vin_a[pwl]")
    assert marker, "no input source alter in the deck"
    sweep = [f"dc Vin_A 0 {vdd:.6g} {VM_STEP:g}",
             f"meas dc vm when v(y)={vdd / 2:.6g} fall=1",
             'echo "EGRET vm=$&vm"',
             "destroy all"]
    return head + "\n".join(sweep) + "\n" + marker + tail


SLEWS = (SLOW_SLEW, TABLE_SLEW)


def switching_samples(kit, folder) -> tuple[dict, list[float], dict]:
    """Delays at both slews and the switching point of every sample, one deck a sample, and the transient records
    of sample 0 with and without the sweep."""
    subckt = read_subckt(NETLIST)
    runs, plans = [], {}
    for sample in range(SLOW_SAMPLES):
        process = ProcessPoint(f"slow{sample:02d}", "mos_tt_mismatch", SLOW_SEED_BASE + sample)
        points = [Point("0p40V_m40C", VDD, TEMP, process.name, INV8_FALL, slew, SMALL_LOAD, TAU, 3, sample, drive=RAMP_DRIVE)
                  for slew in SLEWS]
        deck = deck_text("sg13g2_inv_8", NETLIST, subckt.ports, subckt.inputs, "Y", process, points, STEPS, 1.0,
                         solver=SOLVER)
        plans[process.name] = points
        runs.append(Run(process.name, with_sweep(deck, VDD)))
        if sample == 0:
            plans["plain"] = points
            runs.append(Run("plain", deck))

    delays, switching, first = {slew: [] for slew in SLEWS}, [], {}
    for result in run_many(runs, kit, folder, JOBS):
        transient = {int(record["point"]): record for record in result.records if "point" in record}
        measured = [judge(transient.get(number), point, result.folder / "deck.sp")
                    for number, point in enumerate(plans[result.key])]
        assert not any(entry.failure for entry in measured), f"{result.folder}: {measured}"
        if result.key in ("plain", "slow00"):
            first[result.key] = transient
        if result.key == "plain":
            continue
        sweeps = [record["vm"] for record in result.records if "vm" in record]
        assert len(sweeps) == 1 and math.isfinite(sweeps[0]), f"{result.folder}: no switching point"
        for slew, entry in zip(SLEWS, measured):
            delays[slew].append(entry.delay)
        switching.append(sweeps[0])
    return delays, switching, first


@pytest.fixture(scope="module")
def switching(kit, tmp_path_factory):
    return switching_samples(kit, tmp_path_factory.mktemp("slow"))


def switching_ratio(switching, slew: float) -> float:
    """sigma of the delay over sigma(VM) over the ramp rate, after the checks that the draw is kept and that
    the output lags the switching point."""
    delays, switching_points, first = switching
    rate = 0.6 * VDD / slew
    sigma_vm = float(np.std(switching_points, ddof=1))

    # same draw with and without the sweep
    for number in range(len(SLEWS)):
        for name in ("tin", "tout"):
            assert first["plain"][number][name] == first["slow00"][number][name], (number, name)

    # The output lags its DC curve, so it crosses VDD/2 only after the input has passed VM. A swapped edge
    # fails here, because at this slew its spread also lies within the factor of 1.5.
    lags = np.asarray(delays[slew]) - (np.asarray(switching_points) - VDD / 2) / rate
    assert np.all(lags > 0), lags.min()
    assert sigma_vm > 1e-3, sigma_vm
    return float(np.std(delays[slew], ddof=1)) / (sigma_vm / rate)


@pytest.mark.spice
def test_inv8_slow_edge_delay_sigma_against_switching_point(switching):
    """Hand cross-check: sigma of inv_8's falling delay at a slow input into a small load, against sigma of its
    switching point VM over the input ramp's rate, within a factor of 1.5."""
    ratio = switching_ratio(switching, SLOW_SLEW)
    assert 1 / 1.5 <= ratio <= 1.5, ratio


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="listed miss flow:case:25.5: at 60 tau the output lags VM and the NMOS "
                                       "VT0 sets sigma(delay), 1.9 times sigma(VM) over the ramp rate")
def test_inv8_table_edge_delay_sigma_against_switching_point(switching):
    """The same cross-check at the slowest index point, 60 tau into 1 fF."""
    ratio = switching_ratio(switching, TABLE_SLEW)
    assert 1 / 1.5 <= ratio <= 1.5, ratio
