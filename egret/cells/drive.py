import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from egret.spice.deck import render
from egret.spice.run import Run, SpiceError, run_many

# Shares of the swing measured on the chain's edge. Within 1 % of a rail the node still creeps with the leakage
# and takes the Miller kick of its neighbours, so each end is closed to its rail along the outermost segment.
MEASURED = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99)
CHAIN_STAGES = 3                         # measured at the output of the last
HALF_WINDOW_UNITS = 12.0                 # a unit is tau scaled by the load, about one stage delay
STEPS_PER_UNIT = 50                      # 100 moved no level by more than 0.01 of a slew
INPUT_SLEW_UNITS = 2.0
TAU_LOAD = 28e-15                        # an inv_8 input and its own output, the load that sets tau
STAT_EDGES = "tt"                        # a statistical sample takes the edges of its condition's tt
SOURCES = ("ramp", "inv_8 chain")
EDGES = ("rise", "fall")


class DriveError(ValueError):
    pass


@dataclass(frozen=True)
class Wave:
    """An input edge as share of the swing against time in units of its own 20-80 time, from its start."""
    levels: tuple[float, ...]
    times: tuple[float, ...]

    def __post_init__(self):
        levels, times = np.asarray(self.levels), np.asarray(self.times)
        if len(levels) < 2 or len(levels) != len(times):
            raise DriveError(f"a wave needs as many times as levels, at least two: {self.levels} {self.times}")
        if levels[0] != 0.0 or levels[-1] != 1.0 or times[0] != 0.0:
            raise DriveError(f"a wave starts at level 0 at time 0 and ends at level 1: {self.levels} {self.times}")
        if not (np.all(np.diff(levels) > 0) and np.all(np.diff(times) > 0)):
            raise DriveError(f"a wave's levels and times must both rise: {self.levels} {self.times}")
        if not math.isclose(self.time_at(0.8) - self.time_at(0.2), 1.0, rel_tol=1e-6):
            raise DriveError(f"a wave's 20-80 time must be its unit, not {self.time_at(0.8) - self.time_at(0.2)}")

    @property
    def span(self) -> float:
        return self.times[-1]

    @property
    def half(self) -> float:
        """Time from the start to the 50 % point."""
        return self.time_at(0.5)

    def time_at(self, level: float) -> float:
        return float(np.interp(level, self.levels, self.times))

    def level_at(self, share):
        """Level at a share of the span."""
        return np.interp(np.asarray(share, dtype=float) * self.span, self.times, self.levels)

    def pwl(self, start: float, slew: float, low: float, high: float) -> str:
        return " ".join(f"{start + slew * time:.6e} {low + (high - low) * level:.6g}"
                        for level, time in zip(self.levels, self.times))


RAMP = Wave((0.0, 1.0), (0.0, 1.0 / 0.6))


@dataclass(frozen=True)
class Edge:
    """An input edge whose shape follows its 20-80 time: measured waves at rising slews, the edge at a slew between
    two of them interpolated linearly in slew on absolute time at each level, as Liberty's driver waveform is.
    Below the first and above the last the shape of that wave is scaled."""
    slews: tuple[float, ...]             # s, the 20-80 time of each wave
    waves: tuple[Wave, ...]

    def __post_init__(self):
        if not self.waves or len(self.slews) != len(self.waves):
            raise DriveError(f"an edge needs a wave at each of its slews, {len(self.slews)} and {len(self.waves)}")
        if not (all(slew > 0 for slew in self.slews) and all(np.diff(self.slews) > 0)):
            raise DriveError(f"an edge's slews must be positive and rise: {self.slews}")
        if any(wave.levels != self.waves[0].levels for wave in self.waves):
            raise DriveError("an edge's waves must share their levels")

    @property
    def levels(self) -> tuple[float, ...]:
        return self.waves[0].levels

    def time_at(self, level: float, slew):
        """Time from the start to a level at each slew (s)."""
        slew = np.asarray(slew, dtype=float)
        if not np.all(slew > 0):
            raise DriveError(f"an edge at slew {slew} is not defined")
        column = np.array([first * wave.time_at(level) for first, wave in zip(self.slews, self.waves)])
        inside = np.interp(slew, self.slews, column)
        below = slew * self.waves[0].time_at(level)
        above = slew * self.waves[-1].time_at(level)
        return np.where(slew < self.slews[0], below, np.where(slew > self.slews[-1], above, inside))

    def wave(self, slew: float) -> Wave:
        return Wave(self.levels, tuple(float(self.time_at(level, slew)) / slew for level in self.levels))

    def span(self, slew):
        """Duration over the 20-80 time."""
        return self.time_at(1.0, slew) / np.asarray(slew, dtype=float)

    def half(self, slew):
        """Time from the start to the 50 % point over the 20-80 time."""
        return self.time_at(0.5, slew) / np.asarray(slew, dtype=float)

    def pwl(self, start: float, slew: float, low: float, high: float) -> str:
        return self.wave(slew).pwl(start, slew, low, high)


RAMP_EDGE = Edge((1.0,), (RAMP,))


@dataclass(frozen=True)
class Drive:
    """Input edges of every run at one condition and process point."""
    source: str
    rise: Edge
    fall: Edge

    def edge(self, direction: str) -> Edge:
        if direction not in EDGES:
            raise DriveError(f"no input edge '{direction}'")
        return self.rise if direction == "rise" else self.fall


RAMP_DRIVE = Drive("ramp", RAMP_EDGE, RAMP_EDGE)


def stage_edge(on_device) -> str:
    """Input edge of a stage from the device it turns on."""
    return "rise" if on_device[0] == "nmos" else "fall"


# MEASUREMENT

def wave_from_crossings(times: list[float]) -> Wave:
    """Wave through the crossing times of MEASURED, each end closed to its rail along its outermost segment."""
    times = np.asarray(times, dtype=float)
    if len(times) != len(MEASURED) or not np.all(np.isfinite(times)):
        raise DriveError(f"crossings {list(times)} do not give a time at each of {len(MEASURED)} levels")
    if not np.all(np.diff(times) > 0):
        raise DriveError(f"crossings {list(times)} do not rise with the level")
    levels = np.asarray(MEASURED)
    first = times[0] - (times[1] - times[0]) * levels[0] / (levels[1] - levels[0])
    last = times[-1] + (times[-1] - times[-2]) * (1 - levels[-1]) / (levels[-1] - levels[-2])
    full = np.concatenate([[first], times, [last]])
    slew = np.interp(0.8, levels, times) - np.interp(0.2, levels, times)
    return Wave(tuple([0.0] + list(MEASURED) + [1.0]), tuple(float(value) for value in (full - first) / slew))


def edge_deck(point, condition, netlist: Path, unit: float, load: float) -> str:
    """The inv_8 chain with load on every node; unit is the time scale of the window, about one stage delay.

    The last node carries the load alone and no gate. A gate there kicks the node back through its Miller
    capacitance as its own output swings, which is the receiving cell's part of the edge, and an inv_8's kick
    put a shoulder between 70 % and 90 % of the falling edge at sf_0p40V_m40C that a cell driving a wire and a
    small gate does not make."""
    node = f"n{CHAIN_STAGES}"
    half = HALF_WINDOW_UNITS * unit
    step = unit / STEPS_PER_UNIT
    start = 2.0 * unit
    chain = [f"X{stage} n{stage} n{stage - 1} VDD VSS sg13g2_inv_8" for stage in range(1, CHAIN_STAGES + 1)]
    chain += [f"Cload{stage} n{stage} 0 {load:.6e}" for stage in range(1, CHAIN_STAGES + 1) if load > 0]

    # the first input edge makes the last node fall from its settled high, the second makes it rise back
    lines = [f"tran {step:.4e} {2 * half:.4e} 0 {step:.4e}",
             f"meas tran high find v({node}) at={0.9 * start:.4e}",
             f"meas tran low find v({node}) at={0.95 * half:.4e}",
             f"meas tran back find v({node}) at={1.95 * half:.4e}"]
    names = []
    for number, share in enumerate(MEASURED):
        lines += [f"let fall_level_{number} = high - {share:.6g} * (high - low)",
                  f"let rise_level_{number} = low + {share:.6g} * (back - low)",
                  f"meas tran fall_{number} when v({node})=$&fall_level_{number} fall=1",
                  f"meas tran rise_{number} when v({node})=$&rise_level_{number} rise=1 td={half:.4e}"]
        names += [f"fall_{number}", f"rise_{number}"]
    lines.append('echo "EGRET high=$&high low=$&low back=$&back '
                 + " ".join(f"{name}=$&{name}" for name in names) + '"')
    return render("inv_chain.sp", vdd=f"{condition.vdd:.6g}", temp=f"{condition.temp:g}", point=point.name,
                  models=point.model_lines(), netlist=netlist, t0=f"{start:.4e}",
                  t1=f"{start + INPUT_SLEW_UNITS * unit / 0.6:.4e}", t2=f"{half:.4e}",
                  t3=f"{half + INPUT_SLEW_UNITS * unit / 0.6:.4e}", chain="\n".join(chain), points="\n".join(lines))


def edges_of_run(record: dict | None, vdd: float, unit: float, where: str) -> dict:
    """Slew and wave of both edges of one chain run; a missed crossing, a swing short of the rails or a tail past
    the window fails."""
    if not record:
        raise DriveError(f"{where}: the driver edge run printed no record")
    for name in ("high", "low", "back"):
        if not math.isfinite(record.get(name, math.nan)):
            raise DriveError(f"{where}: no settled level {name}")
    if min(record["high"], record["back"]) < 0.95 * vdd or record["low"] > 0.05 * vdd:
        raise DriveError(f"{where}: the middle stage did not swing rail to rail "
                         f"({record['high']:.4g}, {record['low']:.4g}, {record['back']:.4g} V)")
    found = {}
    for edge, origin in (("fall", 2.0 * unit), ("rise", HALF_WINDOW_UNITS * unit)):
        times = [record.get(f"{edge}_{number}", math.nan) for number in range(len(MEASURED))]
        if not all(math.isfinite(time) for time in times):
            raise DriveError(f"{where}: the {edge} edge missed a level")
        if times[-1] > origin + 0.9 * HALF_WINDOW_UNITS * unit:
            raise DriveError(f"{where}: the {edge} edge's tail runs past its window")
        slew = float(np.interp(0.8, MEASURED, times) - np.interp(0.2, MEASURED, times))
        found[edge] = (slew, wave_from_crossings(times))
    return found


def edge_of(measured: list[tuple[float, Wave]], where: str) -> Edge:
    """The edge through the waves of a rising list of loads, whose slews must rise with the load."""
    slews = [slew for slew, _ in measured]
    if not all(np.diff(slews) > 0):
        raise DriveError(f"{where}: slews {slews} do not rise with the load")
    return Edge(tuple(slews), tuple(wave for _, wave in measured))


def run_drives(flow, speeds: dict, conditions: list, points: list) -> Path:
    """Edges of the loaded inv_8 chain at each condition below below_vdd and each corner process point that trains
    or is written there, those of tt for a statistical sample, and the ramp at every other condition."""
    settings = flow.section("drive")
    below = float(settings["below_vdd"])
    loads = [float(load) * 1e-15 for load in settings["loads_ff"]]
    if not loads or any(second <= first for first, second in zip(loads, loads[1:])) or loads[0] < 0:
        raise DriveError(f"flow.toml [drive]: loads_ff {settings['loads_ff']} must rise from zero or more")
    netlist = flow.build / "extracted" / "sg13g2_inv_8.spice"
    training = set(flow.section("process")["training_corners"]) | {STAT_EDGES}
    used = {condition.name: training | {corner.process for corner in flow.corners if corner.condition == condition}
            for condition in conditions}
    measured = [(condition, point) for condition in conditions if condition.vdd < below
                for point in points if point.is_corner and point.name in used[condition.name]]
    runs, plans = [], {}
    for condition, point in measured:
        tau = speeds[(condition.name, point.name)]
        for number, load in enumerate(loads):
            unit = tau * (1.0 + load / TAU_LOAD)
            key = f"{condition.name}/{point.name}/load{number}"
            runs.append(Run(key, edge_deck(point, condition, netlist, unit, load)))
            plans[key] = (condition, unit)
    results = {result.key: result for result in run_many(runs, flow.kit, flow.build / "runs" / "drives", flow.jobs)}
    drives = {}
    for condition, point in measured:
        rows = {"rise": [], "fall": []}
        for number in range(len(loads)):
            key = f"{condition.name}/{point.name}/load{number}"
            result = results[key]
            try:
                found = edges_of_run(result.records[-1] if result.records else None, condition.vdd, plans[key][1],
                                     key)
            except DriveError as error:
                raise SpiceError(f"{result.folder / 'deck.sp'}: {error}") from None
            for edge in EDGES:
                rows[edge].append(found[edge])
        where = f"{condition.name}/{point.name}"
        drives[(condition.name, point.name)] = Drive(SOURCES[1], edge_of(rows["rise"], where),
                                                     edge_of(rows["fall"], where))

    out = flow.build / "cells" / "drives.csv"
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["condition", "point", "edge", "source", "slew", "levels", "times"])
        for condition in conditions:
            for point in points:
                if condition.vdd >= below:
                    drive = RAMP_DRIVE
                elif point.is_corner and point.name not in used[condition.name]:
                    continue
                else:
                    drive = drives[(condition.name, point.name if point.is_corner else STAT_EDGES)]
                for edge in EDGES:
                    found = drive.edge(edge)
                    for slew, wave in zip(found.slews, found.waves):
                        writer.writerow([condition.name, point.name, edge, drive.source, f"{slew:.9g}",
                                         " ".join(f"{level:.9g}" for level in wave.levels),
                                         " ".join(f"{time:.9g}" for time in wave.times)])
    return out


def load_drives(path: Path) -> dict:
    """Drive of each (condition, point); a row that is garbled, out of order or of two sources fails."""
    if not path.exists():
        raise FileNotFoundError(f"{path}: run 'make speeds' first")
    found = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            key = (row["condition"], row["point"])
            if row["edge"] not in EDGES or row["source"] not in SOURCES:
                raise DriveError(f"{path}: row {key} has edge '{row['edge']}' and source '{row['source']}'")
            entry = found.setdefault(key, {"source": row["source"], "rise": [], "fall": []})
            if entry["source"] != row["source"]:
                raise DriveError(f"{path}: {key} has edges of two sources")
            try:
                slew = float(row["slew"])
                levels = tuple(float(value) for value in row["levels"].split())
                times = tuple(float(value) for value in row["times"].split())
            except (TypeError, ValueError):
                raise DriveError(f"{path}: the {row['edge']} edge of {key} is not a list of numbers") from None
            entry[row["edge"]].append((slew, Wave(levels, times)))
    drives = {}
    for key, entry in found.items():
        if not (entry["rise"] and entry["fall"]):
            raise DriveError(f"{path}: {key} lacks an edge")
        where = f"{path}: {key[0]}/{key[1]}"
        drives[key] = Drive(entry["source"], edge_of(entry["rise"], where), edge_of(entry["fall"], where))
    return drives
