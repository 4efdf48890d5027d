from dataclasses import dataclass, field

from egret.paths.design import INPUT_PORT, PathError, TimedPath

# Metal2 of the ihp-sg13g2 platform in OpenROAD-flow-scripts (set_layer_rc, Liberty units kohm and pF a micron)
METAL2_OHM_PER_UM = 2.53519
METAL2_FF_PER_UM = 0.169121
WIRE_UM = 100.0                          # each sink of a net is reached by a wire of this length
SEGMENTS = 4                             # pi sections a wire


@dataclass
class Net:
    name: str
    driver: str                          # SPEF node of the driving pin or port
    sinks: list[str]
    resistors: list[tuple[str, str, float]] = field(default_factory=list)    # ohm
    caps: dict[str, float] = field(default_factory=dict)                      # fF at each node

    @property
    def total_ff(self) -> float:
        return sum(self.caps.values())


def pin_node(instance: str, pin: str) -> str:
    return f"{instance}:{pin}"


def spice_node(node: str) -> str:
    return node.replace(":", "_").lower()


def wire(net: Net, length_um: float = WIRE_UM, segments: int = SEGMENTS) -> Net:
    if segments < 1 or not length_um > 0:
        raise PathError(f"wire of {length_um} um in {segments} sections")
    ohms = METAL2_OHM_PER_UM * length_um / segments
    farads = METAL2_FF_PER_UM * length_um / segments
    inner = 0
    for sink in net.sinks:
        nodes = [net.driver]
        for _ in range(segments - 1):
            inner += 1
            nodes.append(f"{net.name}:{inner}")
        nodes.append(sink)
        for first, second in zip(nodes, nodes[1:]):
            net.resistors.append((first, second, ohms))
            net.caps[first] = net.caps.get(first, 0.0) + farads / 2
            net.caps[second] = net.caps.get(second, 0.0) + farads / 2
    return net


def nets_of(path: TimedPath, cells: dict) -> list[Net]:
    """Every signal net of the path's design with its wires, the held side inputs left out."""
    design = path.design
    outputs_of = {name: set(cell["outputs"]) for name, cell in cells.items()}
    nets = []
    for name in path.signal_nets:
        driver = design.driver(name, outputs_of)
        if name == INPUT_PORT:
            if driver is not None:
                raise PathError(f"{design.name}: input port {name} is also driven by {driver[0]}")
            source = name
        elif driver is None:
            raise PathError(f"{design.name}: net {name} has no driver")
        else:
            source = pin_node(*driver)
        sinks = [pin_node(*sink) for sink in design.sinks(name, outputs_of)]
        if name in design.outputs:
            sinks.append(name)
        if not sinks:
            raise PathError(f"{design.name}: net {name} has no sink")
        nets.append(wire(Net(name, source, sinks)))
    nodes = [spice_node(node) for net in nets for node in net.caps]
    if len(set(nodes)) != len(nodes):
        raise PathError(f"{design.name}: two wire nodes share a SPICE name")
    return nets


# SPEF

def spef_text(path: TimedPath, nets: list[Net], cells: dict) -> str:
    design = path.design
    cell_of = {inst.name: inst.cell for inst in design.instances}
    outputs_of = {name: set(cell["outputs"]) for name, cell in cells.items()}
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design.name}"',
        '*DATE "0"',
        '*VENDOR "egret-path"',
        '*PROGRAM "egret paths"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
    ]
    lines += [f"{port} I" for port in design.inputs if port not in path.constants]
    lines += [f"{port} O" for port in design.outputs]
    for net in nets:
        lines += ["", f"*D_NET {net.name} {net.total_ff:.6g}", "*CONN"]
        for node in [net.driver] + net.sinks:
            if ":" in node:
                instance, pin = node.split(":")
                direction = "O" if pin in outputs_of[cell_of[instance]] else "I"
                lines.append(f"*I {node} {direction} *D {cell_of[instance]}")
            else:
                lines.append(f"*P {node} {'I' if node in design.inputs else 'O'}")
        lines.append("*CAP")
        lines += [f"{number} {node} {value:.6g}" for number, (node, value) in enumerate(net.caps.items(), 1)]
        lines.append("*RES")
        lines += [f"{number} {first} {second} {ohms:.6g}"
                  for number, (first, second, ohms) in enumerate(net.resistors, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


# SPICE

def spice_lines(nets: list[Net]) -> list[str]:
    lines = []
    for net in nets:
        base = spice_node(net.name)
        lines += [f"R{base}_{number} {spice_node(first)} {spice_node(second)} {ohms:.6g}"
                  for number, (first, second, ohms) in enumerate(net.resistors, 1)]
        lines += [f"C{base}_{number} {spice_node(node)} 0 {value:.6g}f"
                  for number, (node, value) in enumerate(net.caps.items(), 1)]
    return lines
