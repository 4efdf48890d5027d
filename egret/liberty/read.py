from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from egret.liberty.header import LibertyError, read_header, unit_scale
from egret.liberty.writer import SIGMA_TABLES

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA_KINDS = tuple(SIGMA_TABLES)


@dataclass
class ReadArc:
    cell: str
    pin: str
    related_pin: str
    when: str | None
    tables: dict                          # kind -> (index_1 s, index_2 F, values s)
    sigma: dict | None = None             # LVF kind -> (index_1 s, index_2 F, values s, sigma_type)


def unquote(value) -> str:
    return str(value).strip().strip('"')


def parsed(path: Path):
    """The parsed library and its unit scale."""
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path}: Liberty file missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: does not parse: {error}") from error
    try:
        scale = unit_scale(read_header(path))
    except LibertyError as error:
        raise LibertyError(f"{path}: units unreadable: {error}") from error
    return library, scale


def read_arcs(path: Path) -> list[ReadArc]:
    path = Path(path)
    library, scale = parsed(path)
    arcs = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                tables = {}
                for kind in KINDS:
                    groups = timing.get_groups(kind)
                    if len(groups) != 1:
                        raise LibertyError(f"{path}: {cell.args[0]}/{pin.args[0]} has {len(groups)} {kind} tables")
                    tables[kind] = read_table(path, groups[0], scale, f"{cell.args[0]}/{pin.args[0]} {kind}")
                sigma = {}
                for kind in SIGMA_KINDS:
                    for group in timing.get_groups(kind):
                        where = f"{cell.args[0]}/{pin.args[0]} from {unquote(timing['related_pin'])} {kind}"
                        sigma_type = group.get("sigma_type")
                        if sigma_type is None or unquote(sigma_type) in [row[3] for row in sigma.get(kind, [])]:
                            raise LibertyError(f"{path}: {where} has no sigma_type, or repeats one")
                        sigma.setdefault(kind, []).append(read_table(path, group, scale, where)
                                                          + (unquote(sigma_type),))
                when = timing.get("when")
                arcs.append(ReadArc(unquote(cell.args[0]), unquote(pin.args[0]), unquote(timing["related_pin"]),
                                    unquote(when) if when is not None else None, tables, sigma))
    return arcs


def read_table(path: Path, table, scale: dict, where: str) -> tuple:
    values = np.atleast_2d(table.get_array("values"))
    index_1 = np.ravel(table.get_array("index_1")) * scale["time"]
    index_2 = np.ravel(table.get_array("index_2")) * scale["capacitance"]
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"{path}: {where} shape {values.shape}")
    return index_1, index_2, values * scale["time"]


def read_pin_capacitance(path: Path) -> dict:
    """(cell, pin) -> {"rise": F, "fall": F} of every input pin, from rise_ and fall_capacitance where given."""
    path = Path(path)
    library, scale = parsed(path)
    caps = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if unquote(pin["direction"]) != "input":
                continue
            name = (unquote(cell.args[0]), unquote(pin.args[0]))
            plain = pin.get("capacitance")
            values = {}
            for edge in ("rise", "fall"):
                value = pin.get(f"{edge}_capacitance", plain)
                if value is None:
                    raise LibertyError(f"{path}: {name[0]}/{name[1]} has no capacitance")
                values[edge] = float(value) * scale["capacitance"]
            caps[name] = values
    return caps
