import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLIES = ("VDD", "VSS")

SUFFIXES = {"meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|k|m|u|n|p|f)?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    @property
    def geometry(self) -> tuple[str, float, float]:
        return (self.kind, self.w, self.l)

    @property
    def channel(self) -> tuple[str, str]:
        return (self.drain, self.source)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]
    caps: list[tuple[str, str, float]]

    @property
    def power(self) -> str:
        return self.supply("VDD")

    @property
    def ground(self) -> str:
        return self.supply("VSS")

    def supply(self, name: str) -> str:
        for port in self.ports:
            if port.upper() == name:
                return port
        raise NetlistError(f"subckt {self.name} has no {name} port")

    @property
    def inputs(self) -> list[str]:
        gates = {device.gate for device in self.devices}
        channels = {net for device in self.devices for net in device.channel}
        return [port for port in self.ports if port in gates and port not in channels]

    @property
    def outputs(self) -> list[str]:
        channels = {net for device in self.devices for net in device.channel}
        return [port for port in self.ports if port in channels and port.upper() not in SUPPLIES]

    def wire_cap(self, net: str) -> float:
        return sum(value for first, second, value in self.caps if net in (first, second))

    def geometries(self) -> list[tuple[str, float, float]]:
        return sorted({device.geometry for device in self.devices})


def spice_number(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    mantissa, suffix = match.groups()
    exponent = SUFFIXES[suffix.lower()] if suffix else 0
    return float(Decimal(mantissa).scaleb(exponent))


def logical_lines(path: Path) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            first, previous = lines[-1]
            lines[-1] = (first, previous + " " + text[1:].strip())
            continue
        lines.append((number, text))
    return lines


def parse_device(fields: list[str]) -> Device:
    if len(fields) < 6:
        raise ValueError("device line needs four nodes and a model")
    name, drain, gate, source, bulk, model = fields[:6]
    if model not in MODELS:
        raise ValueError(f"unknown device model {model!r}")
    params = {}
    for token in fields[6:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"bad parameter {token!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"device {name} has no {key}")
    return Device(name, MODELS[model], drain, gate, source, bulk,
                  spice_number(params["w"]), spice_number(params["l"]))


def parse_cap(fields: list[str]) -> tuple[str, str, float]:
    if len(fields) != 4:
        raise ValueError("capacitor line needs two nodes and a value")
    return (fields[1], fields[2], spice_number(fields[3]))


def read_subckt(path: Path | str) -> Subckt:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist missing")

    name = None
    ports: list[str] = []
    devices: list[Device] = []
    caps: list[tuple[str, str, float]] = []
    closed = False
    header = 0
    for number, text in logical_lines(path):
        fields = text.split()
        keyword = fields[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: second .subckt in one cell netlist")
            if len(fields) < 3:
                raise NetlistError(f"{where}: .subckt without name or ports")
            name, ports, header = fields[1], fields[2:], number
            continue
        if keyword == ".end":
            continue
        if name is None or closed:
            raise NetlistError(f"{where}: line outside the subckt: {text}")
        if keyword == ".ends":
            closed = True
            continue
        try:
            if keyword[0] in "xm":
                devices.append(parse_device(fields))
            elif keyword[0] == "c":
                caps.append(parse_cap(fields))
            else:
                raise ValueError("unrecognised line")
        except ValueError as error:
            raise NetlistError(f"{where}: {error}: {text}") from error

    if name is None:
        raise NetlistError(f"{path}: no .subckt")
    if not closed:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    for supply in SUPPLIES:
        if supply not in (port.upper() for port in ports):
            raise NetlistError(f"{path}:{header}: .subckt {name} has no {supply} port")
    return Subckt(name, ports, devices, caps)
