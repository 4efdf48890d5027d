import itertools
import math
from dataclasses import dataclass

import numpy as np

from egret.cells.drive import EDGES
from egret.cells.netlist import read_subckt
from egret.spice.deck import render
from egret.spice.run import Run, SpiceError, run_many

CAP_LOAD = 1e-15
# Windows of the input edge, as shares of the swing: the delay threshold, the slew thresholds, the whole edge
CAP_WINDOWS = {"h": (0.0, 0.5), "q": (0.2, 0.8), "e": (0.0, 1.0)}
CAP_START = 0.1                          # edge start after the operating point, in slews
CAP_STEPS = 100                          # against 400, no capacitance moved by more than 0.09 %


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


def capacitance_lines(inputs, sides: dict, vdd: float, slews, drive) -> list[str]:
    """Each pin's charge over each window of its rising and falling edge, at every index slew, each edge from the
    operating point of the level it leaves."""
    # The leakage's tolerances stop a transient at its first step when the edge is a few picoseconds long, so
    # the edges run at those of the path and chain decks.
    lines = ["option reltol=1e-4 abstol=1e-15"]
    for number, pin in enumerate(inputs):
        for other in inputs:
            if other != pin:
                level = vdd * sides[pin].get(other, 0)
                lines.append(f"alter @vin_{other.lower()}[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]")
        for index, slew in enumerate(slews):
            for direction in EDGES:
                edge = drive.edge(direction)
                start = CAP_START * slew
                stop = start + float(edge.time_at(1.0, slew)) + CAP_START * slew
                rails = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
                name = f"{number}_{index}_{direction}"
                lines += [
                    f"alter @vin_{pin.lower()}[pwl] = [ 0 {rails[0]:.6g} {edge.pwl(start, slew, *rails)} ]",
                    f"tran {stop / CAP_STEPS:.6e} {stop:.6e} 0 {stop / CAP_STEPS:.6e}",
                ]
                for window, shares in CAP_WINDOWS.items():
                    first, second = (start + float(edge.time_at(share, slew)) for share in shares)
                    lines.append(f"meas tran {window}_{name} integ i(vin_{pin.lower()}) from={first:.6e} "
                                 f"to={second:.6e}")
                lines += [
                    f"let reached_{name} = time[length(time) - 1]",
                    f'echo "EGRET cap={number} slew={index} edge={EDGES.index(direction)} stop={stop:.6e} '
                    f'reached=$&reached_{name} ' + " ".join(f"{window}=$&{window}_{name}" for window in CAP_WINDOWS)
                    + '"',
                    "destroy all",
                ]
    return lines


def static_deck(cell, netlist, process, corner, slews, drive, sides) -> str:
    subckt = read_subckt(netlist)
    inputs = subckt.inputs
    sources = "\n".join(f"Vin_{pin} {pin} 0 pwl(0 0 1 0)" for pin in inputs)
    body = leakage_lines(inputs, corner.vdd) + capacitance_lines(inputs, sides, corner.vdd, slews, drive)
    return render("cell_static.sp", cell=cell, vdd=f"{corner.vdd:.6g}", temp=f"{corner.temp:g}",
                  point=process.name, models=process.model_lines(), netlist=netlist, sources=sources,
                  ports=" ".join(subckt.ports), output=subckt.outputs[0], load=f"{CAP_LOAD:.3e}",
                  points="\n".join(body))


def read_static(result, inputs, vdd, slew_count: int) -> Static:
    """Leakage of every input vector, and each pin's capacitance: at each index slew the greatest charge over a
    window of the edge (to the delay threshold, between the slew thresholds, the whole edge) over that part of
    the swing, as the mean over the slews."""
    deck = result.folder / "deck.sp"
    leaks = {int(record["leak"]): record for record in result.records if "leak" in record}
    caps = {(int(record["cap"]), int(record["slew"]), int(record["edge"])): record
            for record in result.records if "cap" in record and "slew" in record and "edge" in record}
    leakage = []
    for number, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        record = leaks.get(number)
        if record is None or not math.isfinite(record.get("i", math.nan)):
            raise SpiceError(f"{deck}: no leakage for vector {number}")
        power = -vdd * record["i"]
        if power <= 0:
            raise SpiceError(f"{deck}: supply delivers {power:.3e} W in vector {number}")
        leakage.append((dict(zip(inputs, bits)), power))
    found = {direction: {} for direction in EDGES}
    for number, pin in enumerate(inputs):
        for side, direction in enumerate(EDGES):
            values = []
            for index in range(slew_count):
                record = caps.get((number, index, side))
                if record is None or any(not math.isfinite(record.get(name, math.nan))
                                         for name in ("reached", "stop", *CAP_WINDOWS)):
                    raise SpiceError(f"{deck}: no {direction} capacitance measure for pin {pin} at slew {index}")
                if record["reached"] < record["stop"] * (1 - 1e-4):
                    raise SpiceError(f"{deck}: {direction} capacitance transient of pin {pin} at slew {index} "
                                     f"stopped early")
                windows = []
                for window, (low, high) in CAP_WINDOWS.items():
                    # the source's branch current is negative while it charges the pin
                    value = (-record[window] if direction == "rise" else record[window]) / ((high - low) * vdd)
                    if value <= 0:
                        raise SpiceError(f"{deck}: pin {pin} {direction} charge has the wrong sign at slew {index} "
                                         f"({value:.3e} F from {low:g} to {high:g} of the swing)")
                    windows.append(value)
                values.append(max(windows))
            found[direction][pin] = float(np.mean(values))
    return Static(found["rise"], found["fall"], leakage)


def run_static(flow, corner, cells: list[str], process, slews, drive, sides_by_cell: dict) -> dict:
    extracted = flow.build / "extracted"
    runs = [Run(f"{corner.name}/{cell}", static_deck(cell, extracted / f"{cell}.spice", process, corner, slews,
                                                      drive, sides_by_cell[cell])) for cell in cells]
    out = {}
    for result in run_many(runs, flow.kit, flow.build / "runs" / "static", flow.jobs):
        cell = result.key.split("/", 1)[1]
        inputs = read_subckt(extracted / f"{cell}.spice").inputs
        out[cell] = read_static(result, inputs, corner.vdd, len(slews))
    return out


def when_of(vector: dict) -> str:
    return "&".join(pin if bit else f"!{pin}" for pin, bit in vector.items())


def mean_leakage(leakage) -> float:
    return float(np.mean([power for _, power in leakage]))
