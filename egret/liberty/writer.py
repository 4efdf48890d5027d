import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from egret.cells.drive import EDGES, Drive
from egret.liberty.header import LibertyError, unit_scale

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output")
BARE_WORD = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SIGMA_TABLES = {"ocv_sigma_cell_rise": "cell_rise", "ocv_sigma_rise_transition": "rise_transition",
                "ocv_sigma_cell_fall": "cell_fall", "ocv_sigma_fall_transition": "fall_transition"}


@dataclass
class Table:
    index_1: list[float]  # input transition, s
    index_2: list[float]  # load, F
    values: np.ndarray  # len(index_1) x len(index_2)


@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    when: str | None
    cell_rise: Table | None  # s
    cell_fall: Table | None
    rise_transition: Table | None
    fall_transition: Table | None
    rise_power: Table | None  # internal energy, J
    fall_power: Table | None
    sigma: dict | None = None  # LVF, ocv_sigma_cell_rise and so on, s


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None  # F
    rise_capacitance: float | None
    fall_capacitance: float | None
    function: str | None
    max_capacitance: float | None
    min_capacitance: float | None


@dataclass
class Leakage:
    when: str
    value: float  # W


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin]
    arcs: dict[str, list[Arc]]  # by output pin
    leakage: list[Leakage]
    cell_leakage_power: float  # W


def number(value: float) -> str:
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"cannot write {value} to a library")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def header_value(value) -> str:
    if isinstance(value, str):
        return value if BARE_WORD.match(value) else f'"{value}"'
    return str(value)


def check_table(where: str, table: Table) -> None:
    values = np.asarray(table.values, dtype=float)
    for name in ("index_1", "index_2"):
        index = np.asarray(getattr(table, name), dtype=float)
        if index.ndim != 1 or index.size == 0:
            raise LibertyError(f"{where}: {name} is empty or not a list")
        if not np.all(np.isfinite(index)):
            raise LibertyError(f"{where}: {name} is not finite: {list(index)}")
        if np.any(np.diff(index) <= 0):
            raise LibertyError(f"{where}: {name} is not strictly increasing: {list(index)}")
    shape = (len(table.index_1), len(table.index_2))
    if values.shape != shape:
        raise LibertyError(f"{where}: values have shape {values.shape}, the index gives {shape}")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{where}: values are not finite")


class Writer:
    def __init__(self, scale: dict):
        self.scale = scale
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str) -> None:
        self.lines.append("  " * self.depth + text)

    def attribute(self, name: str, value: str) -> None:
        self.line(f"{name} : {value};")

    def open(self, text: str) -> None:
        self.line(text + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def template(self, group: str, name: str, variables: tuple[str, str], indexes: tuple[str, str]) -> None:
        self.open(f"{group} ({name})")
        self.attribute("variable_1", variables[0])
        self.attribute("variable_2", variables[1])
        self.line(f"index_1 ({indexes[0]});")
        self.line(f"index_2 ({indexes[1]});")
        self.close()

    def row(self, values, unit: float) -> str:
        return '"' + ", ".join(number(value / unit) for value in values) + '"'

    def table(self, name: str, template: str, table: Table, unit: float, sigma_type: str | None = None) -> None:
        size = f"{len(table.index_1)}x{len(table.index_2)}"
        self.open(f"{name} ({template}_{size})")
        if sigma_type is not None:
            self.attribute("sigma_type", sigma_type)
        self.line(f"index_1 ({self.row(table.index_1, self.scale['time'])});")
        self.line(f"index_2 ({self.row(table.index_2, self.scale['capacitance'])});")
        rows = [self.row(values, unit) for values in np.asarray(table.values, dtype=float)]
        self.line("values ( \\")
        for position, text in enumerate(rows):
            self.line(f"  {text}" + (", \\" if position < len(rows) - 1 else " \\"))
        self.line(");")
        self.close()


def cell_tables(cell: Cell):
    for pin_name, arcs in cell.arcs.items():
        for arc in arcs:
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
                table = getattr(arc, name)
                if table is not None:
                    yield f"cell {cell.name} pin {pin_name} arc from {arc.related_pin} {name}", name, table
            for name, table in sorted((arc.sigma or {}).items()):
                yield f"cell {cell.name} pin {pin_name} arc from {arc.related_pin} {name}", name, table


def check_cell(cell: Cell) -> None:
    names = [pin.name for pin in cell.pins]
    if len(set(names)) != len(names):
        raise LibertyError(f"cell {cell.name}: pin names repeat: {names}")
    for pin in cell.pins:
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"cell {cell.name} pin {pin.name}: direction '{pin.direction}' is not input or output")

    inputs = {pin.name for pin in cell.pins if pin.direction == "input"}
    outputs = {pin.name for pin in cell.pins if pin.direction == "output"}
    for pin_name, arcs in cell.arcs.items():
        if pin_name not in outputs:
            raise LibertyError(f"cell {cell.name}: arcs given for {pin_name}, which is not an output pin")
        for arc in arcs:
            if arc.related_pin not in inputs:
                raise LibertyError(f"cell {cell.name} pin {pin_name}: related pin {arc.related_pin} is not an input")
            if arc.timing_sense not in TIMING_SENSES:
                raise LibertyError(f"cell {cell.name} pin {pin_name}: timing sense '{arc.timing_sense}' is unknown")

    for where, _, table in cell_tables(cell):
        check_table(where, table)

    # LVF sigma lies on its nominal table's index and is positive everywhere
    for pin_name, arcs in cell.arcs.items():
        for arc in arcs:
            for name, table in (arc.sigma or {}).items():
                where = f"cell {cell.name} pin {pin_name} arc from {arc.related_pin} {name}"
                if name not in SIGMA_TABLES:
                    raise LibertyError(f"{where}: not an LVF sigma table")
                nominal = getattr(arc, SIGMA_TABLES[name])
                if nominal is None or list(nominal.index_1) != list(table.index_1) \
                        or list(nominal.index_2) != list(table.index_2):
                    raise LibertyError(f"{where}: index differs from {SIGMA_TABLES[name]}")
                if np.any(np.asarray(table.values, dtype=float) <= 0):
                    raise LibertyError(f"{where}: sigma is not positive everywhere")


def write_waveforms(out: Writer, drive: Drive, slews: list[float]) -> None:
    """A normalized_driver_waveform for each edge, its voltage the share of the swing from the starting rail, with a
    row at every slew of the tables and of the edges' own waves. A reader that takes the nearest row and one that
    interpolates between rows then drive the same edge at every index point."""
    slews = sorted(set(slews) | {slew for edge in EDGES for slew in drive.edge(edge).slews})
    levels = drive.edge(EDGES[0]).levels
    if any(drive.edge(edge).levels != levels for edge in EDGES):
        raise LibertyError("the rising and falling input edges must share their levels")
    template = f"egret_driver_{len(slews)}x{len(levels)}"
    indexes = (out.row(slews, out.scale["time"]), out.row(levels, 1.0))
    out.template("lu_table_template", template, ("input_net_transition", "normalized_voltage"), indexes)
    for edge in EDGES:
        found = drive.edge(edge)
        out.open(f"normalized_driver_waveform ({template})")
        out.attribute("driver_waveform_name", f'"egret_{edge}"')
        out.line(f"index_1 ({indexes[0]});")
        out.line(f"index_2 ({indexes[1]});")
        texts = [out.row([float(found.time_at(level, slew)) for level in levels], out.scale["time"]) for slew in slews]
        out.line("values ( \\")
        for position, text in enumerate(texts):
            out.line(f"  {text}" + (", \\" if position < len(texts) - 1 else " \\"))
        out.line(");")
        out.close()


def write_cell(out: Writer, cell: Cell, waveform: Drive | None = None) -> None:
    scale = out.scale
    out.open(f"cell ({cell.name})")
    out.attribute("area", number(cell.area))
    out.attribute("cell_leakage_power", number(cell.cell_leakage_power / scale["leakage_power"]))
    for leakage in cell.leakage:
        out.open("leakage_power ()")
        out.attribute("value", number(leakage.value / scale["leakage_power"]))
        out.attribute("when", f'"{leakage.when}"')
        out.close()

    for pin in cell.pins:
        out.open(f"pin ({pin.name})")
        out.attribute("direction", pin.direction)
        if waveform is not None and pin.direction == "input":
            for edge in EDGES:
                out.attribute(f"driver_waveform_{edge}", f'"egret_{edge}"')
        if pin.function is not None:
            out.attribute("function", f'"{pin.function}"')
        for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance"):
            value = getattr(pin, name)
            if value is not None:
                out.attribute(name, number(value / scale["capacitance"]))

        for arc in cell.arcs.get(pin.name, []):
            out.open("timing ()")
            out.attribute("related_pin", f'"{arc.related_pin}"')
            out.attribute("timing_sense", arc.timing_sense)
            out.attribute("timing_type", "combinational")
            if arc.when is not None:
                out.attribute("when", f'"{arc.when}"')
                out.attribute("sdf_cond", f'"{sdf_cond(arc.when)}"')
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                table = getattr(arc, name)
                if table is not None:
                    out.table(name, "egret_delay", table, scale["time"])
            for name in SIGMA_TABLES:
                if arc.sigma and name in arc.sigma:
                    out.table(name, "egret_delay", arc.sigma[name], scale["time"], "early_and_late")
            out.close()

        for arc in cell.arcs.get(pin.name, []):
            if arc.rise_power is None and arc.fall_power is None:
                continue
            out.open("internal_power ()")
            out.attribute("related_pin", f'"{arc.related_pin}"')
            if arc.when is not None:
                out.attribute("when", f'"{arc.when}"')
            for name in ("rise_power", "fall_power"):
                table = getattr(arc, name)
                if table is not None:
                    out.table(name, "egret_power", table, scale["energy"])
            out.close()
        out.close()
    out.close()


def sdf_cond(when: str) -> str:
    """The SDF condition of a when that is a conjunction of pins, "!A1&A2" as "A1 == 1'b0 && A2 == 1'b1"."""
    terms = []
    for literal in when.split("&"):
        literal = literal.strip()
        name = literal.lstrip("!")
        if not name.isidentifier() or len(literal) - len(name) > 1:
            raise LibertyError(f"when '{when}' is not a conjunction of pins")
        terms.append(f"{name} == 1'b{0 if literal.startswith('!') else 1}")
    return " && ".join(terms)


def write_library(path: Path, name: str, header: dict, corner_name: str, vdd: float, temp: float,
                  default_max_transition: float, cells: list[Cell], note: str,
                  waveform: Drive | None = None) -> None:
    path = Path(path)
    scale = unit_scale(header)
    if "*/" in note:
        raise LibertyError(f"{path}: note contains '*/', which would end the file comment")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"{path}: cell names repeat: {names}")
    for cell in cells:
        check_cell(cell)

    # Each template carries the index of the first table of its size. Every table
    # gives its own index, but ABC's Liberty reader crashes on a template without one.
    delay_sizes, power_sizes = {}, {}
    for cell in cells:
        for _, kind, table in cell_tables(cell):
            size = (len(table.index_1), len(table.index_2))
            (power_sizes if kind.endswith("_power") else delay_sizes).setdefault(size, table)

    out = Writer(scale)
    out.line("/*")
    out.line("  Generated by egret-path. Do not edit, run the flow again instead.")
    for text in note.splitlines():
        out.line(f"  {text}".rstrip())
    out.line("*/")

    out.open(f"library ({name})")
    for attribute, value in header.items():
        if isinstance(value, tuple):
            out.line(f"{attribute} ({', '.join(header_value(item) for item in value)});")
        else:
            out.attribute(attribute, header_value(value))
    out.attribute("nom_process", "1")
    out.attribute("nom_voltage", number(vdd / scale["voltage"]))
    out.attribute("nom_temperature", number(temp))
    out.open(f"operating_conditions ({corner_name})")
    out.attribute("process", "1")
    out.attribute("voltage", number(vdd / scale["voltage"]))
    out.attribute("temperature", number(temp))
    out.close()
    out.attribute("default_operating_conditions", corner_name)
    out.attribute("default_max_transition", number(default_max_transition / scale["time"]))

    for (rows, columns), table in sorted(delay_sizes.items()):
        out.template("lu_table_template", f"egret_delay_{rows}x{columns}",
                     ("input_net_transition", "total_output_net_capacitance"),
                     (out.row(table.index_1, scale["time"]), out.row(table.index_2, scale["capacitance"])))
    for (rows, columns), table in sorted(power_sizes.items()):
        out.template("power_lut_template", f"egret_power_{rows}x{columns}",
                     ("input_transition_time", "total_output_net_capacitance"),
                     (out.row(table.index_1, scale["time"]), out.row(table.index_2, scale["capacitance"])))

    if waveform is not None:
        write_waveforms(out, waveform, [slew for cell in cells for _, _, table in cell_tables(cell)
                                        for slew in table.index_1])

    for cell in cells:
        write_cell(out, cell, waveform)
    out.close()

    path.write_text("\n".join(out.lines) + "\n")
