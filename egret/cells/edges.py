import json
from dataclasses import dataclass
from pathlib import Path

from egret.cells.netlist import read_subckt

JUNCTION_F_PER_M = 1.0e-9                # drain junction and overlap estimate, 1 fF/um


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
            c_wire = subckt.wire_cap(output)
            junction = sum(device.w for device in subckt.devices if output in (device.drain, device.source))
            drive = {}
            for edge, info in arc["edges"].items():
                kind = info["on_device"][0]
                driven = info["through"] or arc["pin"]
                fingers = sum(1 for device in subckt.devices if device.kind == kind and device.gate == driven
                              and output in (device.drain, device.source))
                drive[edge] = (int(info["stack"]), max(fingers, 1))
            for edge, info in sorted(arc["edges"].items()):
                other = "fall" if edge == "rise" else "rise"
                off_stack, off_fingers = drive.get(other, (1, 1))
                edges.append(ArcEdge(
                    cell=cell, pin=arc["pin"], output=output, side=tuple(sorted(arc["side"].items())),
                    edge=edge, sense=arc["sense"], when=arc["when"],
                    on_device=tuple(info["on_device"]), off_device=tuple(info["off_device"]),
                    stack=drive[edge][0], fingers=drive[edge][1], nearest=info["nearest"],
                    c_int=c_wire + JUNCTION_F_PER_M * junction, off_stack=off_stack, off_fingers=off_fingers))
    return sorted(edges, key=lambda item: item.key)
