import re
from dataclasses import dataclass, field
from pathlib import Path

INPUT_PORT = "in"
OUTPUT_PORT = "out"

IDENT = r"[A-Za-z_][A-Za-z_0-9]*"
MODULE = re.compile(rf"^module\s+({IDENT})\s*\(([^)]*)\)\s*;$")
DECLARATION = re.compile(rf"^(input|output|wire)\s+({IDENT}(?:\s*,\s*{IDENT})*)\s*;$")
INSTANCE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)\s*;$")
CONNECTION = re.compile(rf"^\.({IDENT})\s*\(\s*({IDENT})?\s*\)$")
CASE = re.compile(r"^set_case_analysis\s+([01])\s+\[get_ports\s+(?:\{\s*([^{}\]]+?)\s*\}|([^{}\]\s]+))\]$")


class PathError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]                 # pin -> net, unconnected pins left out


@dataclass
class Design:
    name: str
    inputs: list[str]
    outputs: list[str]
    wires: list[str]
    instances: list[Instance]

    def sinks(self, net: str, outputs_of: dict) -> list[tuple[str, str]]:
        """(instance, pin) pairs whose input pin is on net, in netlist order."""
        return [(inst.name, pin) for inst in self.instances for pin, other in inst.pins.items()
                if other == net and pin not in outputs_of[inst.cell]]

    def driver(self, net: str, outputs_of: dict) -> tuple[str, str] | None:
        drivers = [(inst.name, pin) for inst in self.instances for pin, other in inst.pins.items()
                   if other == net and pin in outputs_of[inst.cell]]
        if len(drivers) > 1:
            raise PathError(f"{self.name}: net {net} has {len(drivers)} drivers")
        return drivers[0] if drivers else None

    def instance(self, name: str) -> Instance:
        for inst in self.instances:
            if inst.name == name:
                return inst
        raise PathError(f"{self.name}: no instance {name}")


@dataclass
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    input_net: str
    output_net: str
    side: tuple[tuple[str, int], ...]
    sense: str
    when: str | None                     # None where the cell's pin has one sensitising state

    @property
    def arc(self) -> str:
        return f"{self.pin}@{''.join(f'{pin}{value}' for pin, value in self.side) or '-'}"

    def output_edge(self, input_edge: str) -> str:
        if self.sense == "positive_unate":
            return input_edge
        if self.sense == "negative_unate":
            return "fall" if input_edge == "rise" else "rise"
        raise PathError(f"{self.instance} ({self.cell} {self.arc}): sense {self.sense} under case analysis")


@dataclass
class TimedPath:
    design: Design
    stages: list[Stage]
    constants: dict[str, int] = field(default_factory=dict)     # port -> level

    @property
    def name(self) -> str:
        return self.design.name

    @property
    def cells(self) -> list[str]:
        return sorted({inst.cell for inst in self.design.instances})

    @property
    def signal_nets(self) -> list[str]:
        nets = [INPUT_PORT] + [net for net in self.design.wires] + [port for port in self.design.outputs]
        return [net for net in nets if net not in self.constants]


# VERILOG

def statements(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    parts = [" ".join(part.split()) for part in text.split(";")]
    if parts[-1].strip() not in ("endmodule", ""):
        raise PathError(f"text after the last statement: {parts[-1][:60]!r}")
    tail = parts.pop().strip()
    if tail != "endmodule":
        raise PathError("no endmodule")
    return [part + ";" for part in parts if part]


def read_verilog(path: Path | str) -> Design:
    path = Path(path)
    if not path.exists():
        raise PathError(f"{path}: netlist missing")
    try:
        items = statements(path.read_text())
    except PathError as error:
        raise PathError(f"{path}: {error}") from error
    if not items:
        raise PathError(f"{path}: no module")
    head = MODULE.match(items[0])
    if not head:
        raise PathError(f"{path}: first statement is no module header: {items[0]!r}")
    name = head.group(1)
    ports = [port.strip() for port in head.group(2).split(",") if port.strip()]
    declared = {"input": [], "output": [], "wire": []}
    instances = []
    for item in items[1:]:
        if item.startswith("endmodule"):
            raise PathError(f"{path}: second module")
        found = DECLARATION.match(item)
        if found:
            declared[found.group(1)] += [net.strip() for net in found.group(2).split(",")]
            continue
        found = INSTANCE.match(item)
        if not found:
            raise PathError(f"{path}: unparsed statement {item!r}")
        cell, instance, body = found.groups()
        pins = {}
        for connection in body.split(","):
            pin = CONNECTION.match(connection.strip())
            if not pin:
                raise PathError(f"{path}: {instance}: connection {connection.strip()!r} is not by name")
            if pin.group(1) in pins:
                raise PathError(f"{path}: {instance}: pin {pin.group(1)} connected twice")
            if pin.group(2):
                pins[pin.group(1)] = pin.group(2)
        instances.append(Instance(instance, cell, pins))
    if sorted(ports) != sorted(declared["input"] + declared["output"]):
        raise PathError(f"{path}: module ports {ports} differ from the declared inputs and outputs")
    known = set(ports) | set(declared["wire"])
    for inst in instances:
        stray = sorted(set(inst.pins.values()) - known)
        if stray:
            raise PathError(f"{path}: {inst.name} connects undeclared nets {', '.join(stray)}")
    if len({inst.name for inst in instances}) != len(instances):
        raise PathError(f"{path}: two instances share a name")
    return Design(name, declared["input"], declared["output"], declared["wire"], instances)


def read_constants(path: Path | str) -> dict[str, int]:
    path = Path(path)
    if not path.exists():
        raise PathError(f"{path}: SDC missing")
    constants = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text.startswith("set_case_analysis"):
            continue
        found = CASE.match(text)
        if not found:
            raise PathError(f"{path}:{number}: unparsed case analysis: {text!r}")
        for port in (found.group(2) or found.group(3)).split():
            if port in constants:
                raise PathError(f"{path}:{number}: port {port} held twice")
            constants[port] = int(found.group(1))
    return constants


# PATH TRACE

def trace(design: Design, constants: dict[str, int], cells: dict) -> TimedPath:
    """Stages from port in to port out, with each stage's arc found in the arcs of arcs.json."""
    for port in constants:
        if port not in design.inputs:
            raise PathError(f"{design.name}: case analysis on {port}, which is no input port")
    for port in (INPUT_PORT,):
        if port not in design.inputs or port in constants:
            raise PathError(f"{design.name}: no switching input port '{port}'")
    if OUTPUT_PORT not in design.outputs:
        raise PathError(f"{design.name}: no output port '{OUTPUT_PORT}'")
    missing = sorted({inst.cell for inst in design.instances} - set(cells))
    if missing:
        raise PathError(f"{design.name}: cells {', '.join(missing)} are not in arcs.json")
    outputs_of = {name: set(cell["outputs"]) for name, cell in cells.items()}

    routes = []

    def walk(net: str, stages: list[Stage]) -> None:
        if net == OUTPUT_PORT:
            routes.append(stages)
            return
        for instance, pin in design.sinks(net, outputs_of):
            if any(stage.instance == instance for stage in stages):
                raise PathError(f"{design.name}: loop through {instance}")
            inst = design.instance(instance)
            stage = stage_of(inst, pin, constants, cells[inst.cell])
            walk(stage.output_net, stages + [stage])

    walk(INPUT_PORT, [])
    if len(routes) != 1:
        raise PathError(f"{design.name}: {len(routes)} routes from {INPUT_PORT} to {OUTPUT_PORT}, one expected")
    return TimedPath(design, routes[0], dict(constants))


def stage_of(inst: Instance, pin: str, constants: dict[str, int], cell: dict) -> Stage:
    if len(cell["outputs"]) != 1:
        raise PathError(f"{inst.name}: {inst.cell} has {len(cell['outputs'])} outputs")
    output = cell["outputs"][0]
    if output not in inst.pins:
        raise PathError(f"{inst.name}: output {output} unconnected")
    side = {}
    for other in cell["inputs"]:
        if other == pin:
            continue
        net = inst.pins.get(other)
        if net not in constants:
            raise PathError(f"{inst.name}: side input {other} is on {net}, which no case analysis holds")
        side[other] = constants[net]
    side_key = tuple(sorted(side.items()))
    arcs = [arc for arc in cell["arcs"] if arc["pin"] == pin and arc["output"] == output]
    if not arcs:
        raise PathError(f"{inst.name}: {inst.cell} has no arc from {pin}")
    chosen = [arc for arc in arcs if tuple(sorted(arc["side"].items())) == side_key]
    if not chosen:
        raise PathError(f"{inst.name}: {inst.cell} {pin} is not sensitised with "
                        f"{', '.join(f'{k}={v}' for k, v in side_key)}")
    arc = chosen[0]
    return Stage(inst.name, inst.cell, pin, output, inst.pins[pin], inst.pins[output], side_key, arc["sense"],
                 arc["when"])
