import csv
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from egret.cells.drive import Drive, DriveError, Edge, load_drives
from egret.cells.edges import ArcEdge
from egret.cells.netlist import read_subckt
from egret.devices.process import ProcessPoint
from egret.spice.deck import render
from egret.spice.run import Run, run_many

INV8_WIDTH = {"nmos": 8 * 0.74e-6, "pmos": 8 * 1.12e-6}
REFERENCE_LOAD = 10e-15                  # about one sg13g2_inv_8 input
INV8_C_INT = 17.7e-15                    # inv_8's own output capacitance
RETRY_STRETCH = 4.0
TAIL = 0.1                               # share of the window averaged for the final state's leakage
SETTLED = 0.02                           # share of VDD from the far rail at the window end, so energy is complete
DECK_POINTS = 64                         # most points a deck, so that one cell's corner runs spread over workers
METHODS = ("trap", "gear")
KEEPS = ("all", "measured")


class SolverError(ValueError):
    pass


@dataclass(frozen=True)
class Solver:
    settle: float                        # delay guesses after the input ramp, to the window end
    step_guesses: float                  # the same for the span whose steps set the largest time step
    reltol: float
    method: str
    keep: str                            # all vectors, or the pins, the output and the supply current


WINDOWS = ("settle_guesses", "timing_settle_guesses", "copies_settle_guesses")


def read_solver(settings: dict, window: str = "settle_guesses") -> Solver:
    """The settings of runs whose energy is used, or with another window key of runs that keep delay and slew alone
    (timing_settle_guesses) and of decks of cell copies, which retry all their copies together
    (copies_settle_guesses)."""
    where = "flow.toml [transient]"
    if window not in WINDOWS:
        raise SolverError(f"{where}: no window '{window}' ({', '.join(WINDOWS)})")
    try:
        solver = Solver(float(settings[window]), float(settings["step_guesses"]), float(settings["reltol"]),
                        str(settings["method"]), str(settings["keep"]))
    except KeyError as error:
        raise SolverError(f"{where}: no {error}") from None
    except (TypeError, ValueError) as error:
        raise SolverError(f"{where}: {error}") from None
    for name, value in ((window, solver.settle), ("step_guesses", solver.step_guesses)):
        if not (math.isfinite(value) and value > 0):
            raise SolverError(f"{where}: {name} {value} is not positive")
    if not (math.isfinite(solver.reltol) and 0 < solver.reltol < 0.01):
        raise SolverError(f"{where}: reltol {solver.reltol} is not between 0 and 0.01")
    if solver.method not in METHODS:
        raise SolverError(f"{where}: method '{solver.method}' is none of {', '.join(METHODS)}")
    if solver.keep not in KEEPS:
        raise SolverError(f"{where}: keep '{solver.keep}' is none of {', '.join(KEEPS)}")
    return solver


@dataclass
class Point:
    condition: str
    vdd: float
    temp: float
    process: str
    edge: ArcEdge
    slew: float                          # 20-80 input transition, s
    load: float                          # F
    tau: float
    round: int = 0
    index: int = 0
    drive: Drive | None = None           # input edges, set by the runner from the condition and process point

    @property
    def key(self) -> tuple:
        return (self.condition, self.edge.key, self.process, self.round, self.index)

    @property
    def wave(self) -> Edge:
        if self.drive is None:
            raise DriveError(f"{self.condition}/{self.process}/{self.edge.key}: point has no input edge")
        return self.drive.edge(self.edge.input_edge)


@dataclass
class Measured:
    point: Point
    delay: float = math.nan
    transition: float = math.nan
    energy: float = math.nan             # internal, J
    supply_energy: float = math.nan
    leak_start: float = math.nan         # W
    leak_end: float = math.nan
    window: float = math.nan
    deck: str = ""
    failure: str = ""
    fields: dict = field(default_factory=dict)


def stage_guess(tau: float, stage, load: float) -> float:
    kind, width, _ = stage.on_device
    drive = stage.stack * INV8_WIDTH[kind] / (width * stage.fingers)
    return tau * drive * load / (REFERENCE_LOAD + INV8_C_INT)


def guess_time(point: Point) -> float:
    """Delay guess scaled from tau, which an inv_8 takes to charge one inv_8 input and its own output.

    Each stage counts with its own drive and load, the output stage with the load plus the cell's own
    output capacitance. With (1 + C_L/10 fF) alone, a small load's window was up to 180 times its delay
    and a 20-80 % edge spanned one or two time steps (slews 6 to 13 % long at sf_0p40V_m40C). Without
    the internal stages, mux2_1's window ended before its output settled and its energy lost the rest."""
    inner = sum(stage_guess(point.tau, stage, stage.c_load) for stage in point.edge.inner)
    return inner + stage_guess(point.tau, point.edge, point.load + point.edge.c_int)


def retry_shift(attempt: int, retries: int) -> float:
    """Share of a step by which a retry moves its ramp, a different share for every retry."""
    return attempt / (retries + 1)


def timing(point: Point, stretch: float, guesses: float) -> tuple[float, float, float]:
    start = point.tau
    ramp = point.slew * float(point.wave.span(point.slew))
    stop = start + ramp + guesses * stretch * guess_time(point)
    return start, ramp, stop


def source_lines(inputs: list[str]) -> str:
    return "\n".join(f"Vin_{pin} {pin} 0 pwl(0 0 1 0)" for pin in inputs)


def suffixes(copies: int) -> list[str]:
    """Node suffix of each copy of the cell; a deck of one cell (copies 0) keeps the plain names."""
    return [f"_{copy}" for copy in range(copies)] if copies else [""]


def point_lines(number: int, point: Point, inputs: list[str], steps: int, stretch: float, solver: Solver,
                copies: int = 0, shift: float = 0.0) -> list[str]:
    """One transient; its largest step is the first window's span of step_guesses over its steps, so a window
    that ends sooner after the output has settled keeps every time point up to its end, and a retried window
    (stretch times as long, with stretch times the steps) keeps the step."""
    vdd = point.vdd
    start, _, stop = timing(point, stretch, solver.settle)
    step = timing(point, 1.0, solver.step_guesses)[2] * stretch / steps

    # ngspice can abort with a timestep too small where the ramp's first corner falls next to a time
    # point, and on the same grid a retry aborts again, so a retry moves the ramp by a share of a step
    start, stop = start + shift * step, stop + shift * step
    side = dict(point.edge.side)
    rising_in = point.edge.input_edge == "rise"
    lines = []
    for suffix in suffixes(copies):
        for pin in inputs:
            if pin == point.edge.pin:
                low, high = (0.0, vdd) if rising_in else (vdd, 0.0)
                wave = f"0 {low:.6g} {point.wave.pwl(start, point.slew, low, high)}"
            else:
                level = vdd * side[pin]
                wave = f"0 {level:.6g} 1 {level:.6g}"
            lines.append(f"alter @vin_{pin.lower()}{suffix}[pwl] = [ {wave} ]")
        lines.append(f"alter @cload{suffix}[capacitance] = {point.load:.6e}")
    lines.append(f"tran {step:.6e} {stop:.6e} 0 {step:.6e}")
    half, low20, high80 = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    in_dir = "rise" if rising_in else "fall"
    out_dir = point.edge.edge
    first, second = (low20, high80) if out_dir == "rise" else (high80, low20)
    for copy, suffix in enumerate(suffixes(copies)):
        k = f"{number}{suffix}"
        out = point.edge.output.lower() + suffix
        pin = point.edge.pin.lower() + suffix
        supply = f"vvdd{suffix}"
        label = f"point={number} copy={copy}" if copies else f"point={number}"
        lines += [
            f"meas tran tin_{k} when v({pin})={half:.6g} {in_dir}=1",
            f"meas tran tout_{k} when v({out})={half:.6g} {out_dir}=1",
            f"meas tran ta_{k} when v({out})={first:.6g} {out_dir}=1",
            f"meas tran tb_{k} when v({out})={second:.6g} {out_dir}=1",
            f"meas tran q_{k} integ i({supply}) from=0 to={stop:.6e}",
            f"let steps_{k} = length(time)",
            f"let reached_{k} = time[steps_{k} - 1]",
            f"let i0_{k} = i({supply})[0]",
            f"meas tran iend_{k} avg i({supply}) from={stop * (1 - TAIL):.6e} to={stop:.6e}",
            f"let vend_{k} = v({out})[steps_{k} - 1]",
            f'echo "EGRET {label} stop={stop:.6e} steps=$&steps_{k} reached=$&reached_{k} tin=$&tin_{k} '
            f'tout=$&tout_{k} ta=$&ta_{k} tb=$&tb_{k} q=$&q_{k} i0=$&i0_{k} iend=$&iend_{k} vend=$&vend_{k}"',
        ]
    lines.append("destroy all")
    return lines


def save_line(inputs: list[str], output: str, keep: str, copies: int = 0) -> str:
    if keep == "all":
        return "save all"
    vectors = []
    for suffix in suffixes(copies):
        vectors += [f"v({pin.lower()}{suffix})" for pin in inputs] + [f"v({output.lower()}{suffix})",
                                                                      f"vvdd{suffix}#branch"]
    return "save " + " ".join(vectors)


def copy_lines(cell: str, ports: list[str], inputs: list[str], output: str, vdd: float, copies: int) -> str:
    """Each copy with its own supply source, input sources and load, the ground shared."""
    lines = []
    for suffix in suffixes(copies):
        nodes = {port: ("VSS" if port.upper() == "VSS" else port + suffix) for port in ports}
        lines += [f"Vvdd{suffix} {nodes['VDD']} 0 {vdd:.6g}"]
        lines += [f"Vin_{pin}{suffix} {nodes[pin]} 0 pwl(0 0 1 0)" for pin in inputs]
        lines += [f"Xcell{suffix} {' '.join(nodes[port] for port in ports)} {cell}",
                  f"Cload{suffix} {nodes[output]} 0 1e-15"]
    return "\n".join(lines)


def deck_text(cell: str, netlist: Path, ports: list[str], inputs: list[str], output: str,
              process: ProcessPoint, points: list[Point], steps: int, stretch: float, *, solver: Solver,
              copies: int = 0, shift: float = 0.0) -> str:
    """One cell, or with copies that many copies of a mismatch sample's cell, each drawing its own mismatch."""
    body = []
    for number, point in enumerate(points):
        body += point_lines(number, point, inputs, steps, stretch, solver, copies, shift)
    first = points[0]
    common = dict(cell=cell, vdd=f"{first.vdd:.6g}", temp=f"{first.temp:g}", netlist=netlist, points="\n".join(body),
                  reltol=f"{solver.reltol:g}", method=solver.method,
                  save=save_line(inputs, output, solver.keep, copies))
    if process.mismatch and process.seed is None:
        raise ValueError(f"{process.name}: a mismatch sample needs a seed")
    if copies:
        if not process.mismatch:
            raise ValueError(f"{process.name}: copies of a cell differ only by their mismatch draws")
        return render("cell_montecarlo_copies.sp", section=process.section, seed=process.seed, copies=copies,
                      copy_lines=copy_lines(cell, ports, inputs, output, first.vdd, copies), **common)
    common.update(sources=source_lines(inputs), ports=" ".join(ports), output=output)
    if process.mismatch:
        return render("cell_montecarlo.sp", section=process.section, seed=process.seed, **common)
    return render("cell_arc.sp", point=process.name, models=process.model_lines(), **common)


def judge(record: dict | None, point: Point, deck: Path) -> Measured:
    result = Measured(point, deck=str(deck))
    if record is None:
        result.failure = "no completion line"
        return result
    result.fields = record
    result.window = record.get("stop", math.nan)
    needed = ("stop", "reached", "tin", "tout", "ta", "tb", "q", "i0", "iend", "vend")
    missing = [name for name in needed if not np.isfinite(record.get(name, math.nan))]
    if missing:
        result.failure = "measure failed: " + ",".join(missing)
        return result
    if record["reached"] < record["stop"] * (1 - 1e-4):
        result.failure = f"transient stopped at {record['reached']:.4e} s of {record['stop']:.4e} s"
        return result
    target = point.vdd if point.edge.edge == "rise" else 0.0
    if abs(record["vend"] - target) > SETTLED * point.vdd:
        result.failure = f"output at {record['vend']:.4g} V at the window end"
        return result
    vdd = point.vdd
    result.delay = record["tout"] - record["tin"]
    result.transition = abs(record["tb"] - record["ta"])
    supply = -vdd * record["q"]
    leak_start, leak_end = -vdd * record["i0"], -vdd * record["iend"]
    result.supply_energy = supply
    result.leak_start, result.leak_end = leak_start, leak_end
    result.energy = internal_energy(supply, leak_start, leak_end, record["tin"], record["stop"],
                                    point.load if point.edge.edge == "rise" else 0.0, vdd)
    return result


def timing_of(measured: Measured) -> Measured:
    return replace(measured, energy=math.nan, supply_energy=math.nan, leak_start=math.nan, leak_end=math.nan)


def internal_energy(supply: float, leak_start: float, leak_end: float, switch: float, stop: float,
                    charged_load: float, vdd: float) -> float:
    return supply - leak_start * switch - leak_end * (stop - switch) - charged_load * vdd * vdd


def driven(points: list[Point], drives: dict, process: str | None = None) -> list[Point]:
    """The points with the input edges of their condition and process point, or of the process point named.
    A point that already has its edges keeps them."""
    out = []
    for point in points:
        if point.drive is not None:
            out.append(point)
            continue
        key = (point.condition, process or point.process)
        if key not in drives:
            raise DriveError(f"no input edge for {key[0]}/{key[1]} in drives.csv")
        out.append(replace(point, drive=drives[key]))
    return out


def run_points(flow, points: list[Point], step: str, process_points: dict, extracted: Path,
               solver: Solver | None = None, steps: int | None = None, timing_only: bool = False) -> list[Measured]:
    """Every point measured in decks of one cell, condition and process point, on its own input edge.

    With timing_only the window ends sooner and the energy is not kept, because the supply current is still
    settling there although the output is. The study of the transient settings passes its own solver and step
    count, the flow reads both from flow.toml."""
    settings = flow.section("train")
    solver = solver or read_solver(flow.section("transient"),
                                   "timing_settle_guesses" if timing_only else "settle_guesses")
    steps = steps or int(settings["steps_per_run"])
    retries = int(settings["window_retries"])
    netlists = {}
    results: list[Measured] = []
    pending = list(points)
    if any(point.drive is None for point in points):
        pending = driven(points, load_drives(flow.build / "cells" / "drives.csv"))
    for attempt in range(retries + 1):
        stretch = RETRY_STRETCH ** attempt
        groups: dict[tuple, list[Point]] = {}
        for point in sorted(pending, key=lambda item: item.key):
            groups.setdefault((point.condition, point.edge.cell, point.process, point.round), []).append(point)
        runs, plans = [], {}
        for (condition, cell, process, round_), members in sorted(groups.items()):
            if cell not in netlists:
                netlists[cell] = read_subckt(extracted / f"{cell}.spice")
            subckt = netlists[cell]
            for first in range(0, len(members), DECK_POINTS):
                chunk = members[first:first + DECK_POINTS]
                key = (f"{condition}/{cell}/{process}/r{round_}/d{first // DECK_POINTS}"
                       + (f"/retry{attempt}" if attempt else ""))
                # A retry keeps the step of the first window, so a retried point is measured as finely
                runs.append(Run(key, deck_text(cell, extracted / f"{cell}.spice", subckt.ports, subckt.inputs,
                                               chunk[0].edge.output, process_points[process], chunk,
                                               round(steps * stretch), stretch, solver=solver,
                                               shift=retry_shift(attempt, retries))))
                plans[key] = chunk
        still = []
        for result in run_many(runs, flow.kit, flow.build / "runs" / step, flow.jobs):
            records = {int(record["point"]): record for record in result.records if "point" in record}
            for number, point in enumerate(plans[result.key]):
                measured = judge(records.get(number), point, result.folder / "deck.sp")
                if timing_only:
                    measured = timing_of(measured)
                if measured.failure and attempt < retries:
                    still.append(point)
                else:
                    results.append(measured)
        pending = still
        if not pending:
            break
    return sorted(results, key=lambda item: item.point.key)


COLUMNS = ["condition", "vdd", "temp", "process", "cell", "arc", "edge", "round", "index", "slew", "load", "tau",
           "delay", "transition", "energy", "supply_energy", "leak_start", "leak_end", "window"]


def write_measured(path: Path, measured: list[Measured]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for item in measured:
            if item.failure:
                continue
            point = item.point
            writer.writerow([point.condition, point.vdd, point.temp, point.process, point.edge.cell, point.edge.arc,
                             point.edge.edge, point.round, point.index, f"{point.slew:.6e}", f"{point.load:.6e}",
                             f"{point.tau:.6e}", f"{item.delay:.6e}", f"{item.transition:.6e}",
                             f"{item.energy:.6e}", f"{item.supply_energy:.6e}", f"{item.leak_start:.6e}",
                             f"{item.leak_end:.6e}", f"{item.window:.6e}"])


def write_failed(path: Path, measured: list[Measured], step: str) -> int:
    failed = [item for item in measured if item.failure]
    exists = path.exists()
    rows = []
    if exists:
        with path.open() as handle:
            rows = [row for row in csv.DictReader(handle) if row["step"] != step]
    for item in failed:
        point = item.point
        rows.append({"step": step, "condition": point.condition, "process": point.process, "cell": point.edge.cell,
                     "arc": point.edge.arc, "edge": point.edge.edge, "round": point.round, "index": point.index,
                     "slew": f"{point.slew:.6e}", "load": f"{point.load:.6e}", "deck": item.deck,
                     "failure": item.failure})
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["step", "condition", "process", "cell", "arc", "edge", "round",
                                                    "index", "slew", "load", "deck", "failure"])
        writer.writeheader()
        writer.writerows(rows)
    return len(failed)
