from pathlib import Path

import pytest

from egret.cells.drive import RAMP_DRIVE
from egret.corners import Condition
from egret.devices.process import corner_point
from egret.liberty.static import read_static, static_deck
from egret.spice.run import Run, run_many

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
COLD = Condition(0.4, -40.0)
VDD = COLD.vdd
TAUS = {"ss": 347e-9, "sf": 53.5e-9}     # inv_8 FO1 delay at 0.40 V, -40 C
WIRE = 16.9e-15                          # 100 um of Metal2, as on every path net
RECEIVER_LOAD = 10e-15
SIDES = {"B1": {"A1": 0, "A2": 0}, "A1": {"A2": 1, "B1": 0}, "A2": {"A1": 1, "B1": 0}}

# The pin falls in both: on its wire at ss, a stage of path x5, and alone at sf, where it takes its charge mid-edge.
WIRES = {"ss": WIRE, "sf": 0.0}


def stage_deck(process: str, load: str) -> str:
    """A nand3_1 whose B input rises on a 2 tau ramp, its output falling into the wire and either an a21oi_2 B1
    (its output on 10 fF) or a capacitor."""
    point = corner_point(process)
    tau = TAUS[process]
    start, ramp, stop = 2 * tau, 2 * tau / 0.6, 60 * tau
    if load == "gate":
        receiver = (f".include {EXTRACTED / 'sg13g2_a21oi_2.spice'}\n"
                    f"Xrx y VSS VSS n VDD VSS sg13g2_a21oi_2\nCrx y 0 {RECEIVER_LOAD:.6e}")
    else:
        receiver = f"Cpin n 0 {load}"
    return f"""* nand3_1 B into a wire and {load}
{point.model_lines()}
.temp {COLD.temp:g}
.options reltol=1e-4 abstol=1e-15 vntol=1e-7
.include {EXTRACTED / 'sg13g2_nand3_1.spice'}
Vvdd VDD 0 {VDD:g}
Vvss VSS 0 0
Vin in 0 pwl(0 0 {start:.6e} 0 {start + ramp:.6e} {VDD:g})
Xdrv n VDD in VDD VDD VSS sg13g2_nand3_1
Cwire n 0 {WIRES[process]:.6e}
{receiver}
.control
set num_threads=1
tran {stop / 3000:.6e} {stop:.6e} 0 {stop / 3000:.6e}
meas tran t_in when v(in)={VDD / 2:g}
meas tran t_half when v(n)={VDD / 2:g} fall=1
meas tran t_first when v(n)={0.8 * VDD:g} fall=1
meas tran t_last when v(n)={0.2 * VDD:g} fall=1
echo "EGRET t_half=$&t_half t_in=$&t_in t_first=$&t_first t_last=$&t_last"
.endc
.end
"""


def timing(record) -> tuple[float, float]:
    return record["t_half"] - record["t_in"], record["t_last"] - record["t_first"]


def stage(kit, folder, process: str):
    """Delay and slew of the driver into the real gate, and into capacitors of the pin's written capacitance at the
    driver's own slew (its falling edge and its rising one)."""
    gate = run_many([Run("gate", stage_deck(process, "gate"))], kit, folder, 1)[0].records[-1]
    delay, slew = timing(gate)
    deck = static_deck("sg13g2_a21oi_2", EXTRACTED / "sg13g2_a21oi_2.spice", corner_point(process), COLD,
                       (slew,), RAMP_DRIVE, SIDES)
    static = read_static(run_many([Run("static", deck)], kit, folder, 1)[0], ["A1", "A2", "B1"], VDD, 1)
    lumped = {result.key: timing(result.records[-1]) for result in run_many(
        [Run("written", stage_deck(process, f"{static.fall_capacitance['B1']:.6e}")),
         Run("other", stage_deck(process, f"{static.rise_capacitance['B1']:.6e}"))], kit, folder, 2)}
    return (delay, slew), lumped


@pytest.fixture(scope="module")
def stages(kit, tmp_path_factory):
    return {process: stage(kit, tmp_path_factory.mktemp(f"capacitance_{process}"), process) for process in WIRES}


@pytest.mark.spice
@pytest.mark.parametrize("process", sorted(WIRES))
def test_written_capacitance_errs_late(stages, process):
    """Into a capacitor of the written capacitance the driver's delay is no shorter than into the gate (+6.1 % at
    ss, +26.9 % at sf) and its 20-80 time is shorter by 3 % at most (+5.8 %, -1.8 %). The pin alone at sf takes
    its charge mid-edge, where no capacitor gives both delay and slew."""
    (delay, slew), lumped = stages[process]
    written_delay, written_slew = lumped["written"]
    assert delay <= written_delay < 1.5 * delay
    assert 0.97 * slew <= written_slew < 1.5 * slew


@pytest.mark.spice
def test_other_edge_misses_the_slew(stages):
    """At sf the pin's rising value at this slew gives the falling driver a 20-80 time 13.8 % short."""
    (delay, slew), lumped = stages["sf"]
    assert lumped["other"][1] < 0.97 * slew
