import itertools
import json
import math
import re
import shutil
import subprocess
import tempfile
from collections import deque
from dataclasses import asdict, dataclass
from pathlib import Path

from egret.cells.netlist import Device, Subckt, read_subckt
from egret.corners import Condition
from egret.kit import Kit
from egret.spice.deck import render
from egret.spice.run import Result, Run, parse_records, run_many

HIGH = 0.9  # fraction of VDD above which an output reads 1
LOW = 0.1  # fraction of VDD below which an output reads 0
EDGES = ("rise", "fall")


class ArcError(ValueError):
    pass


@dataclass
class Edge:
    on_device: tuple[str, float, float]
    off_device: tuple[str, float, float]
    stack: int
    nearest: str
    through: str | None  # internal net of the stage that drives the output
    inner: "Edge | None" = None  # the edge of the stage that drives through


@dataclass
class ArcState:
    pin: str
    output: str
    side: dict[str, int]
    sense: str
    when: str | None
    edges: dict[str, Edge]


Table = list[tuple[dict[str, int], dict[str, int]]]


# INPUT VECTORS

def vectors(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def describe(vector: dict[str, int]) -> str:
    return " ".join(f"{pin}={value}" for pin, value in vector.items())


def index_table(table: Table, inputs: list[str], cell: str) -> dict[tuple[int, ...], dict[str, int]]:
    rows = {}
    for vector, outputs in table:
        if set(vector) != set(inputs):
            raise ArcError(f"{cell}: table row {describe(vector)} does not match inputs {', '.join(inputs)}")
        rows[tuple(vector[pin] for pin in inputs)] = outputs
    if len(rows) != 2 ** len(inputs):
        raise ArcError(f"{cell}: table has {len(rows)} distinct vectors, expected {2 ** len(inputs)}")
    return rows


# DC TRUTH TABLE

def logic_level(voltage: float, vdd: float, cell: str, vector: dict[str, int]) -> int:
    if voltage > HIGH * vdd:
        return 1
    if voltage < LOW * vdd:
        return 0
    raise ArcError(f"{cell}: output at {voltage:.4g} V for {describe(vector)} is neither "
                   f"above {HIGH * vdd:.4g} V nor below {LOW * vdd:.4g} V")


def truth_run(subckt: Subckt, netlist: Path, vdd: float, temp: float) -> Run:
    inputs, outputs = subckt.inputs, subckt.outputs
    sources = [f"Vin_{pin} {pin} 0 0" for pin in inputs]
    steps = []
    for number, vector in enumerate(vectors(inputs)):
        steps += [f"alter Vin_{pin} dc = {vdd * value:g}" for pin, value in vector.items()]
        steps.append("op")
        levels = " ".join(f"out_{pin}=$&v({pin})" for pin in outputs)
        steps.append(f"echo EGRET vector={number} {levels}")
    deck = render("dc_truth.sp", cell=subckt.name, vdd=f"{vdd:g}", temp=f"{temp:g}",
                  netlist=Path(netlist).resolve(), sources="\n".join(sources),
                  ports=" ".join(subckt.ports), vectors="\n".join(steps))
    return Run(f"dc_truth_{subckt.name}_{Condition(vdd, temp).name}", deck)


def read_table(subckt: Subckt, result: Result, vdd: float) -> tuple[Table, list[dict[str, float]]]:
    deck = result.folder / "deck.sp"
    records = {}
    for record in result.records:
        number = record.get("vector")
        if number is None or math.isnan(number):
            raise ArcError(f"{deck}: record without a vector number: {record}")
        if int(number) in records:
            raise ArcError(f"{deck}: vector {int(number)} reported twice")
        records[int(number)] = record

    table: Table = []
    volts = []
    for number, vector in enumerate(vectors(subckt.inputs)):
        if number not in records:
            raise ArcError(f"{deck}: no EGRET line for vector {number} ({describe(vector)})")
        levels = {}
        voltages = {}
        for pin in subckt.outputs:
            voltage = records[number].get(f"out_{pin}", math.nan)
            if math.isnan(voltage):
                raise ArcError(f"{deck}: no voltage for {pin} at vector {number} ({describe(vector)})")
            levels[pin] = logic_level(voltage, vdd, subckt.name, vector)
            voltages[pin] = voltage
        table.append((vector, levels))
        volts.append(voltages)
    return table, volts


def truth_table(cell_path: Path | str, vdd: float, temp: float, kit: Kit, run_folder: Path | str,
                jobs: int = 1) -> Table:
    subckt = read_subckt(cell_path)
    run = truth_run(subckt, Path(cell_path), vdd, temp)
    result = run_many([run], kit, Path(run_folder), jobs)[0]
    return read_table(subckt, result, vdd)[0]


# VERILOG REFERENCE

def verilog_ports(cell: str, path: Path) -> tuple[list[str], list[str]]:
    if not path.is_file():
        raise ArcError(f"{path}: Verilog model missing")
    match = re.search(rf"^\s*module\s+{re.escape(cell)}\s*\(([^)]*)\)\s*;(.*?)^\s*endmodule",
                      path.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise ArcError(f"{path}: no module {cell}")
    header = [name.strip() for name in match.group(1).split(",") if name.strip()]
    declared: dict[str, str] = {}
    for direction, names in re.findall(r"^\s*(input|output)\s+([^;]+);", match.group(2), re.MULTILINE):
        for name in names.split(","):
            declared[name.strip()] = direction
    missing = [name for name in header if name not in declared]
    if missing:
        raise ArcError(f"{path}: module {cell} declares no direction for {', '.join(missing)}")
    inputs = [name for name in header if declared[name] == "input"]
    outputs = [name for name in header if declared[name] == "output"]
    return inputs, outputs


def testbench(cell: str, inputs: list[str], outputs: list[str]) -> str:
    connections = ", ".join(f".{name}({name})" for name in inputs + outputs)
    levels = " ".join(f"out_{name}=%b" for name in outputs)
    return "\n".join([
        "`timescale 1ns/10ps",
        "module egret_tb;",
        f"  reg {', '.join(inputs)};",
        f"  wire {', '.join(outputs)};",
        "  integer vector;",
        f"  {cell} dut ({connections});",
        "  initial begin",
        f"    for (vector = 0; vector < {2 ** len(inputs)}; vector = vector + 1) begin",
        f"      {{{', '.join(inputs)}}} = vector;",
        "      #1;",
        f'      $display("EGRET vector=%0d {levels}", vector, {", ".join(outputs)});',
        "    end",
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ])


def verilog_table(cell: str, kit: Kit) -> Table:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ArcError(f"{tool} is not on PATH")
    primitives = kit.verilog.parent / "sg13g2_udp.v"
    if not primitives.is_file():
        raise ArcError(f"{primitives}: Verilog primitives missing")
    inputs, outputs = verilog_ports(cell, kit.verilog)

    with tempfile.TemporaryDirectory(prefix="egret_tb_") as folder:
        bench = Path(folder) / "egret_tb.v"
        bench.write_text(testbench(cell, inputs, outputs))
        compiled = Path(folder) / "egret_tb.vvp"
        compile_step = subprocess.run(
            ["iverilog", "-o", str(compiled), "-s", "egret_tb", str(bench), str(kit.verilog), str(primitives)],
            capture_output=True, text=True)
        if compile_step.returncode != 0:
            raise ArcError(f"iverilog failed on {cell}: {compile_step.stderr.strip()[-600:]}")
        simulation = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
        if simulation.returncode != 0:
            raise ArcError(f"vvp failed on {cell}: {simulation.stderr.strip()[-600:]}")

    records = {int(record["vector"]): record for record in parse_records(simulation.stdout.splitlines())}
    table: Table = []
    for number, vector in enumerate(vectors(inputs)):
        if number not in records:
            raise ArcError(f"{cell}: Verilog testbench printed no line for vector {number}")
        levels = {}
        for pin in outputs:
            value = records[number].get(f"out_{pin}", math.nan)
            if value not in (0.0, 1.0):
                raise ArcError(f"{cell}: Verilog output {pin} is not 0 or 1 for {describe(vector)}")
            levels[pin] = int(value)
        table.append((vector, levels))
    return table


# SWITCH-LEVEL STATE

def conducts(device: Device, values: dict[str, int]) -> bool:
    gate = values.get(device.gate)
    if gate is None:
        return False
    return gate == (1 if device.kind == "nmos" else 0)


def neighbours(subckt: Subckt, net: str, values: dict[str, int] | None):
    for device in subckt.devices:
        if net in device.channel and (values is None or conducts(device, values)):
            yield device, device.source if device.drain == net else device.drain


def shortest_path(subckt: Subckt, start: str, rail: str, values: dict[str, int],
                  fixed: set[str]) -> list[Device] | None:
    paths = {start: []}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        for device, other in neighbours(subckt, net, values):
            if other in paths:
                continue
            paths[other] = paths[net] + [device]
            if other == rail:
                return paths[other]
            if other not in fixed:
                queue.append(other)
    return None


def settle(subckt: Subckt, vector: dict[str, int]) -> dict[str, int]:
    fixed = {subckt.power: 1, subckt.ground: 0, **vector}
    nets = sorted({net for device in subckt.devices for net in device.channel} - set(fixed))
    values = dict(fixed)
    # A device whose gate is still unknown counts as off. In static CMOS a net that
    # already reaches one rail cannot reach the other, so each pass resolves one more stage.
    for _ in range(len(nets) + 1):
        update = dict(fixed)
        for net in nets:
            high = shortest_path(subckt, net, subckt.power, values, set(fixed)) is not None
            low = shortest_path(subckt, net, subckt.ground, values, set(fixed)) is not None
            if high and low:
                raise ArcError(f"{subckt.name}: net {net} is driven to both rails for {describe(vector)}")
            if high or low:
                update[net] = 1 if high else 0
        if update == values:
            return values
        values = update
    raise ArcError(f"{subckt.name}: nets do not settle for {describe(vector)}")


def output_stage(subckt: Subckt, output: str) -> list[Device]:
    stops = {subckt.power, subckt.ground, *subckt.inputs}
    region = {output}
    queue = deque([output])
    while queue:
        net = queue.popleft()
        for _, other in neighbours(subckt, net, None):
            if other not in region and other not in stops:
                region.add(other)
                queue.append(other)
    return [device for device in subckt.devices if set(device.channel) & region]


# ARC STATES

def geometry_of(devices: list[Device], cell: str, what: str) -> tuple[str, float, float]:
    shapes = {device.geometry for device in devices}
    if len(shapes) != 1:
        names = ", ".join(device.name for device in devices) or "none"
        raise ArcError(f"{cell}: {what} has {len(shapes)} geometries (devices {names})")
    return shapes.pop()


def edge_data(subckt: Subckt, stage: list[Device], arc: ArcState, edge: str) -> Edge:
    cell = subckt.name
    final = 1 if edge == "rise" else 0
    pin_final = final if arc.sense == "positive_unate" else 1 - final
    before = settle(subckt, {**arc.side, arc.pin: 1 - pin_final})
    after = settle(subckt, {**arc.side, arc.pin: pin_final})
    if before.get(arc.output) != 1 - final or after.get(arc.output) != final:
        raise ArcError(f"{cell}: switch-level state of {arc.output} disagrees with the DC table "
                       f"for {arc.pin} {edge} at {describe(arc.side)}")

    needed = "pmos" if edge == "rise" else "nmos"
    turned_on = "nmos" if pin_final == 1 else "pmos"
    driver, through = arc.pin, None
    direct = [device for device in stage if device.gate == arc.pin and device.kind == needed]
    if turned_on != needed or not direct:
        toggled = sorted({device.gate for device in stage
                          if device.gate != arc.pin and device.gate in before and device.gate in after
                          and before[device.gate] != after[device.gate]})
        if len(toggled) != 1:
            raise ArcError(f"{cell}: {arc.pin} {edge} at {describe(arc.side)} switches "
                           f"{len(toggled)} gate nets of the {arc.output} stage ({', '.join(toggled)})")
        driver = through = toggled[0]

    on = [device for device in stage if device.gate == driver and device.kind == needed]
    off = [device for device in stage if device.gate == driver and device.kind != needed]
    if not all(conducts(device, after) for device in on):
        raise ArcError(f"{cell}: {driver} does not turn on the {needed} of the {arc.output} stage "
                       f"for {arc.pin} {edge} at {describe(arc.side)}")

    rail = subckt.power if edge == "rise" else subckt.ground
    fixed = {subckt.power, subckt.ground, *subckt.inputs}
    path = shortest_path(subckt, arc.output, rail, after, fixed)
    if path is None:
        raise ArcError(f"{cell}: no conducting path from {arc.output} to {rail} "
                       f"after {arc.pin} {edge} at {describe(arc.side)}")

    # the stage that drives the internal net, as an arc of its own
    inner = None
    if through is not None:
        inner_edge = "rise" if after[through] == 1 else "fall"
        inner_sense = "positive_unate" if after[through] == pin_final else "negative_unate"
        inner_arc = ArcState(arc.pin, through, arc.side, inner_sense, None, {})
        inner = edge_data(subckt, output_stage(subckt, through), inner_arc, inner_edge)
    return Edge(geometry_of(on, cell, f"{driver} {needed} in the {arc.output} stage"),
                geometry_of(off, cell, f"{driver} {'pmos' if needed == 'nmos' else 'nmos'} "
                                       f"in the {arc.output} stage"),
                len(path), path[0].name, through, inner)


def condition(side: dict[str, int], inputs: list[str]) -> str:
    return "&".join(pin if side[pin] else f"!{pin}" for pin in inputs if pin in side)


def find_arcs(subckt: Subckt, table: Table) -> list[ArcState]:
    inputs = subckt.inputs
    rows = index_table(table, inputs, subckt.name)
    for vector in vectors(inputs):
        state = settle(subckt, vector)
        expected = rows[tuple(vector.values())]
        if any(state.get(pin) != expected[pin] for pin in subckt.outputs):
            raise ArcError(f"{subckt.name}: switch-level outputs differ from the DC table at {describe(vector)}")

    arcs = []
    for output in subckt.outputs:
        stage = output_stage(subckt, output)
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            states = []
            for side in vectors(others):
                low = rows[tuple(side.get(name, 0) for name in inputs)][output]
                high = rows[tuple(side.get(name, 1) for name in inputs)][output]
                if low != high:
                    states.append((side, "negative_unate" if high == 0 else "positive_unate"))
            for side, sense in states:
                when = condition(side, inputs) if len(states) > 1 else None
                arc = ArcState(pin, output, side, sense, when, {})
                arc.edges = {edge: edge_data(subckt, stage, arc, edge) for edge in EDGES}
                arcs.append(arc)
    return arcs


# LOGIC FUNCTION

def prime_implicants(minterms: set[int]) -> set[tuple[int, int]]:
    current = {(term, 0) for term in minterms}
    primes = set()
    while current:
        merged = set()
        used = set()
        for (value, mask), (other, other_mask) in itertools.combinations(sorted(current), 2):
            difference = value ^ other
            if mask == other_mask and difference and difference & (difference - 1) == 0:
                merged.add((value & ~difference, mask | difference))
                used |= {(value, mask), (other, other_mask)}
        primes |= current - used
        current = merged
    return primes


def covers(implicant: tuple[int, int], minterm: int) -> bool:
    value, mask = implicant
    return (minterm & ~mask) == value


def minimal_cover(primes: set[tuple[int, int]], minterms: set[int], width: int) -> list[tuple[int, int]]:
    def literals(implicant):
        return width - bin(implicant[1]).count("1")

    ordered = sorted(primes)
    essential = set()
    for minterm in minterms:
        holders = [prime for prime in ordered if covers(prime, minterm)]
        if len(holders) == 1:
            essential.add(holders[0])
    rest = {minterm for minterm in minterms if not any(covers(prime, minterm) for prime in essential)}
    candidates = [prime for prime in ordered if prime not in essential]
    for size in range(len(candidates) + 1):
        choices = [set(choice) for choice in itertools.combinations(candidates, size)
                   if all(any(covers(prime, minterm) for prime in choice) for minterm in rest)]
        if choices:
            best = min(choices, key=lambda choice: (sum(map(literals, choice)), sorted(choice)))
            return sorted(essential | best)
    raise ArcError("prime implicants do not cover the function")


def function_of(table: Table, inputs: list[str], output: str) -> str:
    width = len(inputs)
    index_table(table, inputs, output)
    minterms = {sum(vector[pin] << (width - 1 - bit) for bit, pin in enumerate(inputs))
                for vector, outputs in table if outputs[output]}
    if not minterms or len(minterms) == 2 ** width:
        raise ArcError(f"output {output} is constant {1 if minterms else 0}")

    terms = []
    for value, mask in minimal_cover(prime_implicants(minterms), minterms, width):
        literals = []
        order = []
        for bit, pin in enumerate(inputs):
            place = 1 << (width - 1 - bit)
            if mask & place:
                order.append(2)
            elif value & place:
                literals.append(pin)
                order.append(0)
            else:
                literals.append(f"!{pin}")
                order.append(1)
        terms.append((order, literals))
    terms.sort()
    if len(terms) == 1:
        return "&".join(terms[0][1])
    return "|".join(f"({'&'.join(literals)})" if len(literals) > 1 else literals[0] for _, literals in terms)


# ARCS FILE

def write_arcs(cells: list[str], extracted_dir: Path | str, vdd: float, temp: float, kit: Kit,
               build_dir: Path | str, jobs: int) -> dict:
    folder = Path(build_dir) / "cells"
    netlists = {cell: Path(extracted_dir) / f"{cell}.spice" for cell in cells}
    subckts = {cell: read_subckt(path) for cell, path in netlists.items()}
    runs = {cell: truth_run(subckts[cell], netlists[cell], vdd, temp) for cell in cells}
    results = {result.key: result for result in run_many(list(runs.values()), kit, folder / "runs", jobs)}

    data = {"process": "tt", "vdd": vdd, "temp": temp, "cells": {}}
    for cell in cells:
        subckt = subckts[cell]
        table, volts = read_table(subckt, results[runs[cell].key], vdd)
        reference = verilog_table(cell, kit)
        if sorted_rows(table) != sorted_rows(reference):
            raise ArcError(f"{cell}: DC truth table at {vdd:g} V, {temp:g} C differs from {kit.verilog}")
        data["cells"][cell] = {
            "inputs": subckt.inputs,
            "outputs": subckt.outputs,
            "function": {pin: function_of(table, subckt.inputs, pin) for pin in subckt.outputs},
            "table": [{"inputs": vector, "outputs": levels, "volts": voltages}
                      for (vector, levels), voltages in zip(table, volts)],
            "arcs": [asdict(arc) for arc in find_arcs(subckt, table)],
        }

    folder.mkdir(parents=True, exist_ok=True)
    text = json.dumps(data, indent=2)
    (folder / "arcs.json").write_text(text + "\n")
    return json.loads(text)


def sorted_rows(table: Table) -> list[tuple[tuple, tuple]]:
    return sorted((tuple(sorted(vector.items())), tuple(sorted(levels.items()))) for vector, levels in table)
