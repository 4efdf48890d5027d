import itertools
import math
from dataclasses import dataclass

import numpy as np

from egret.cells.netlist import read_subckt
from egret.spice.deck import render
from egret.spice.run import Run, SpiceError, run_many

CAP_LOAD = 1e-15
CAP_SLEW_TAUS = 2.0
CAP_SETTLE_TAUS = 400.0


@dataclass
class Static:
    rise_capacitance: dict               # pin -> F
    fall_capacitance: dict
    leakage: list                        # (vector dict, W)


def leakage_lines(inputs, vdd) -> list[str]:
    lines = []
    for number, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        for pin, bit in zip(inputs, bits):
            lines.append(f"alter @vin_{pin.lower()}[pwl] = [ 0 {bit * vdd:.6g} 1 {bit * vdd:.6g} ]")
        lines.append("op")
        lines.append(f'echo "EGRET leak={number} i=$&i(vvdd)"')
    return lines


def capacitance_lines(inputs, sides: dict, vdd: float, tau: float) -> list[str]:
    lines = []
    ramp = CAP_SLEW_TAUS * tau / 0.6
    half = CAP_SETTLE_TAUS * tau
    start, stop = tau, 2 * half
    for number, pin in enumerate(inputs):
        for other in inputs:
            if other == pin:
                wave = (f"0 0 {start:.6e} 0 {start + ramp:.6e} {vdd:.6g} {half:.6e} {vdd:.6g} "
                        f"{half + ramp:.6e} 0")
            else:
                level = vdd * sides[pin].get(other, 0)
                wave = f"0 {level:.6g} 1 {level:.6g}"
            lines.append(f"alter @vin_{other.lower()}[pwl] = [ {wave} ]")
        lines += [
            f"tran {stop / 4000:.6e} {stop:.6e} 0 {stop / 4000:.6e}",
            f"meas tran qr_{number} integ i(vin_{pin.lower()}) from=0 to={half:.6e}",
            f"meas tran qf_{number} integ i(vin_{pin.lower()}) from={half:.6e} to={stop:.6e}",
            f"let steps_{number} = length(time)",
            f"let reached_{number} = time[steps_{number} - 1]",
            f'echo "EGRET cap={number} stop={stop:.6e} reached=$&reached_{number} qr=$&qr_{number} qf=$&qf_{number}"',
        ]
    return lines


def static_deck(cell, netlist, process, corner, tau, sides) -> str:
    subckt = read_subckt(netlist)
    inputs = subckt.inputs
    sources = "\n".join(f"Vin_{pin} {pin} 0 pwl(0 0 1 0)" for pin in inputs)
    body = leakage_lines(inputs, corner.vdd) + capacitance_lines(inputs, sides, corner.vdd, tau)
    return render("cell_static.sp", cell=cell, vdd=f"{corner.vdd:.6g}", temp=f"{corner.temp:g}",
                  point=process.name, models=process.model_lines(), netlist=netlist, sources=sources,
                  ports=" ".join(subckt.ports), output=subckt.outputs[0], load=f"{CAP_LOAD:.3e}",
                  points="\n".join(body))


def read_static(result, inputs, vdd) -> Static:
    deck = result.folder / "deck.sp"
    leaks = {int(record["leak"]): record for record in result.records if "leak" in record}
    caps = {int(record["cap"]): record for record in result.records if "cap" in record}
    leakage = []
    for number, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        record = leaks.get(number)
        if record is None or not math.isfinite(record.get("i", math.nan)):
            raise SpiceError(f"{deck}: no leakage for vector {number}")
        power = -vdd * record["i"]
        if power <= 0:
            raise SpiceError(f"{deck}: supply delivers {power:.3e} W in vector {number}")
        leakage.append((dict(zip(inputs, bits)), power))
    rise, fall = {}, {}
    for number, pin in enumerate(inputs):
        record = caps.get(number)
        if record is None or any(not math.isfinite(record.get(name, math.nan))
                                 for name in ("qr", "qf", "reached", "stop")):
            raise SpiceError(f"{deck}: no capacitance measure for pin {pin}")
        if record["reached"] < record["stop"] * (1 - 1e-4):
            raise SpiceError(f"{deck}: capacitance transient of pin {pin} stopped early")
        # the source's branch current is negative while it charges the pin
        rise[pin] = -record["qr"] / vdd
        fall[pin] = record["qf"] / vdd
        if rise[pin] <= 0 or fall[pin] <= 0:
            raise SpiceError(f"{deck}: pin {pin} charge has the wrong sign ({rise[pin]:.3e}, {fall[pin]:.3e} F)")
    return Static(rise, fall, leakage)


def run_static(flow, corner, cells: list[str], process, tau: float, sides_by_cell: dict) -> dict:
    extracted = flow.build / "extracted"
    runs = [Run(f"{corner.name}/{cell}", static_deck(cell, extracted / f"{cell}.spice", process, corner, tau,
                                                      sides_by_cell[cell])) for cell in cells]
    out = {}
    for result in run_many(runs, flow.kit, flow.build / "runs" / "static", flow.jobs):
        cell = result.key.split("/", 1)[1]
        inputs = read_subckt(extracted / f"{cell}.spice").inputs
        out[cell] = read_static(result, inputs, corner.vdd)
    return out


def when_of(vector: dict) -> str:
    return "&".join(pin if bit else f"!{pin}" for pin, bit in vector.items())


def mean_leakage(leakage) -> float:
    return float(np.mean([power for _, power in leakage]))
