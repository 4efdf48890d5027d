import json
from dataclasses import dataclass
from pathlib import Path

from egret.cells.arcs import output_stage
from egret.cells.netlist import read_subckt

JUNCTION_F_PER_M = 1.0e-9                # drain junction and overlap estimate, 1 fF/um
GATE_F_PER_M = 1.6e-9                    # sg13g2_inv_8 input capacitance at typ_1p20V_25C over its gate width


@dataclass(frozen=True)
class Stage:
    net: str                             # internal net this stage drives
    on_device: tuple[str, float, float]
    off_device: tuple[str, float, float]
    stack: int
    fingers: int
    off_stack: int
    off_fingers: int
    c_load: float                        # F, wire, junctions and the gates the net drives


@dataclass(frozen=True)
class ArcEdge:
    cell: str
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    edge: str                            # output edge
    sense: str
    when: str | None
    on_device: tuple[str, float, float]
    off_device: tuple[str, float, float]
    stack: int
    fingers: int
    nearest: str
    c_int: float                         # output capacitance estimate, F
    off_stack: int = 1                   # stack and fingers of the device turned off,
    off_fingers: int = 1                 # taken from the other edge of the arc
    inner: tuple[Stage, ...] = ()        # stages between the input and the output stage, input first

    @property
    def arc(self) -> str:
        side = "".join(f"{pin}{value}" for pin, value in self.side) or "-"
        return f"{self.pin}@{side}"

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.arc}/{self.edge}"

    @property
    def input_edge(self) -> str:
        if self.sense == "positive_unate":
            return self.edge
        return "fall" if self.edge == "rise" else "rise"


def geometry_name(device) -> str:
    kind, w, l = device
    return f"{kind}_w{w * 1e6:.2f}_l{l * 1e6:.2f}".replace(".", "p")


def net_load(subckt, net: str, gates: bool = True) -> float:
    """Wire capacitance of net, its junctions and, unless gates is false, the gates it drives."""
    junction = sum(device.w for device in subckt.devices if net in (device.drain, device.source))
    load = subckt.wire_cap(net) + JUNCTION_F_PER_M * junction
    if gates:
        load += GATE_F_PER_M * sum(device.w for device in subckt.devices if device.gate == net)
    return load


def drive_of(subckt, kind: str, driver: str, net: str, stack: int) -> tuple[int, int]:
    """Stack depth and parallel fingers of the devices that driver switches in the stage driving net."""
    fingers = sum(1 for device in output_stage(subckt, net) if device.kind == kind and device.gate == driver)
    if fingers == 0:
        raise ValueError(f"{subckt.name}: no {kind} gated by {driver} in the stage that drives {net}")
    return int(stack), fingers


def inner_chain(subckt, pin: str, info: dict) -> list[tuple[str, dict]]:
    """(net, stage edge) pairs from the output stage's input back to the pin."""
    chain = []
    net, inner = info["through"], info.get("inner")
    while net is not None:
        if inner is None:
            raise ValueError(f"{subckt.name}: arc from {pin} passes {net}, but arcs.json gives no stage for it")
        chain.append((net, inner))
        net, inner = inner["through"], inner.get("inner")
    return chain


def inner_stages(subckt, pin: str, info: dict, other: dict) -> tuple[Stage, ...]:
    others = {net: stage for net, stage in inner_chain(subckt, pin, other)}
    stages = []
    for net, stage in inner_chain(subckt, pin, info):
        driver = stage["through"] or pin
        stack, fingers = drive_of(subckt, stage["on_device"][0], driver, net, stage["stack"])
        if net not in others:
            raise ValueError(f"{subckt.name}: the other edge of the arc from {pin} does not pass {net}, "
                             f"so the device it turns off there has no drive")
        mirror = others[net]
        off_stack, off_fingers = drive_of(subckt, mirror["on_device"][0], mirror["through"] or pin, net,
                                          mirror["stack"])
        stages.append(Stage(net, tuple(stage["on_device"]), tuple(stage["off_device"]), stack, fingers,
                            off_stack, off_fingers, net_load(subckt, net)))
    return tuple(reversed(stages))


def load_edges(arcs_path: Path, extracted: Path, cells: list[str]) -> list[ArcEdge]:
    if not arcs_path.exists():
        raise FileNotFoundError(f"{arcs_path}: run 'make arcs' first")
    data = json.loads(arcs_path.read_text())
    edges = []
    for cell in cells:
        if cell not in data["cells"]:
            raise KeyError(f"{arcs_path}: no arcs for {cell}")
        subckt = read_subckt(extracted / f"{cell}.spice")
        for arc in data["cells"][cell]["arcs"]:
            output = arc["output"]
            drive = {edge: drive_of(subckt, info["on_device"][0], info["through"] or arc["pin"], output,
                                    info["stack"])
                     for edge, info in arc["edges"].items()}
            for edge, info in sorted(arc["edges"].items()):
                other = "fall" if edge == "rise" else "rise"
                off_stack, off_fingers = drive[other]
                edges.append(ArcEdge(
                    cell=cell, pin=arc["pin"], output=output, side=tuple(sorted(arc["side"].items())),
                    edge=edge, sense=arc["sense"], when=arc["when"],
                    on_device=tuple(info["on_device"]), off_device=tuple(info["off_device"]),
                    stack=drive[edge][0], fingers=drive[edge][1], nearest=info["nearest"],
                    c_int=net_load(subckt, output, gates=False), off_stack=off_stack, off_fingers=off_fingers,
                    inner=inner_stages(subckt, arc["pin"], info, arc["edges"][other])))
    return sorted(edges, key=lambda item: item.key)
