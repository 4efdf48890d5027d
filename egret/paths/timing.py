import json
import math
from dataclasses import dataclass
from pathlib import Path

from egret.cells.drive import Drive, load_drives
from egret.cells.netlist import read_subckt
from egret.cells.transient import RETRY_STRETCH
from egret.devices.process import corner_point
from egret.paths.design import INPUT_PORT, OUTPUT_PORT, PathError, TimedPath, read_constants, read_verilog, trace
from egret.paths.sta import StaRun, run_sta
from egret.paths.wires import nets_of, pin_node, spef_text, spice_lines, spice_node
from egret.spice.deck import render
from egret.spice.run import Run, run_many

PATHS = ("p5", "p6", "p8", "r2", "s6", "x4", "x1", "x5", "x1e", "x1f")
INPUT_SLEW_TAU = 2.0                     # 20-80 input slew, in tau of the corner
OUTPUT_LOAD = 10e-15                     # F on every output port
WINDOW_ARRIVALS = 3.0                    # transient window after the input edge, in OpenSTA path delays
STEPS = 2000                             # against 4000, x4's output crossing at ss moved by 1.5e-5 of its arrival
SDF_TOLERANCE_NS = 2e-5                  # six SDF decimals, summed over the arcs of a path
# OpenSTA keeps delays in single precision, so an arrival of microseconds at 0.40 V rounds by a
# picosecond or more between two timings. Sixteen single-precision roundings of the arrival are allowed.
SDF_RELATIVE = 2.0 ** -20


@dataclass
class Probe:
    node: str                            # SPICE node
    pin: str                             # OpenSTA pin or port name
    edges: dict                          # launch edge -> edge at this node


def load_path(root: Path, name: str, cells: dict) -> TimedPath:
    design = read_verilog(root / "paths" / f"{name}.v")
    if design.name != name:
        raise PathError(f"paths/{name}.v holds module {design.name}")
    return trace(design, read_constants(root / "paths" / f"{name}.sdc"), cells)


def probes_of(path: TimedPath) -> list[Probe]:
    """The input port, each stage's input and output pin, and the output port, with their edges a launch."""
    probes = [Probe(INPUT_PORT, INPUT_PORT, {"rise": "rise", "fall": "fall"})]
    edges = {"rise": "rise", "fall": "fall"}
    for stage in path.stages:
        probes.append(Probe(spice_node(pin_node(stage.instance, stage.pin)), f"{stage.instance}/{stage.pin}",
                            dict(edges)))
        edges = {launch: stage.output_edge(edge) for launch, edge in edges.items()}
        probes.append(Probe(spice_node(pin_node(stage.instance, stage.output)), f"{stage.instance}/{stage.output}",
                            dict(edges)))
    probes.append(Probe(OUTPUT_PORT, OUTPUT_PORT, dict(edges)))
    return probes


# PRESENCE AT A CORNER

def missing_parts(path: TimedPath, arcs: list | None, corner: str, profile: str, config: str) -> list[str]:
    """Pending-list keys of the parts the path needs that the corner's library (its read arcs, None where no
    library is written) lacks."""
    if arcs is None:
        return [f"{config}:liberty:{corner}/present"]
    cells = {arc.cell for arc in arcs}
    missing = []
    for stage in path.stages:
        if stage.cell not in cells:
            key = f"{config}:liberty:{stage.cell}/{corner}/present"
            if key not in missing:
                missing.append(key)
            continue
        found = [arc for arc in arcs if arc.cell == stage.cell and arc.pin == stage.output
                 and arc.related_pin == stage.pin and arc.when == stage.when]
        if not found:
            missing += [f"flow:arc:{profile}/{stage.cell}/{stage.arc}/{edge}/{corner}" for edge in ("rise", "fall")]
    for cell in sorted({inst.cell for inst in path.design.instances} - cells):
        key = f"{config}:liberty:{cell}/{corner}/present"
        if key not in missing:
            missing.append(key)
    return missing


# SPICE

def launch_lines(number: int, launch: str, probes: list[Probe], vdd: float, slew: float, stop: float,
                 drive: Drive) -> list[str]:
    wave = drive.edge(launch)
    start = slew * float(wave.span(slew))
    low, high = (0.0, vdd) if launch == "rise" else (vdd, 0.0)
    half, low20, high80 = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    lines = [
        f"alter @vin[pwl] = [ 0 {low:.6g} {wave.pwl(start, slew, low, high)} ]",
        f"tran {stop / STEPS:.6e} {stop:.6e} 0 {stop / STEPS:.6e}",
    ]
    fields = [f"launch={number}", f"stop={stop:.6e}", f"reached=$&reached_{number}", f"vend=$&vend_{number}"]
    for index, probe in enumerate(probes):
        edge = probe.edges[launch]
        first, second = (low20, high80) if edge == "rise" else (high80, low20)
        name = f"{number}_{index}"
        lines += [
            f"meas tran t_{name} when v({probe.node})={half:.6g} {edge}=1",
            f"meas tran a_{name} when v({probe.node})={first:.6g} {edge}=1",
            f"meas tran b_{name} when v({probe.node})={second:.6g} {edge}=1",
        ]
        fields += [f"t{index}=$&t_{name}", f"a{index}=$&a_{name}", f"b{index}=$&b_{name}"]
    lines += [
        f"let steps_{number} = length(time)",
        f"let reached_{number} = time[steps_{number} - 1]",
        f"let vend_{number} = v({OUTPUT_PORT})[steps_{number} - 1]",
        'echo "EGRET ' + " ".join(fields) + '"',
        "destroy all",
    ]
    return lines


def deck_text(path: TimedPath, nets, cells: dict, extracted: Path, corner, slew: float, stops: dict,
              drive: Drive) -> str:
    subckts = {cell: read_subckt(extracted / f"{cell}.spice") for cell in path.cells}
    ties = [f"V{port} {port} 0 {corner.vdd * level:.6g}" for port, level in sorted(path.constants.items())]
    instances = []
    for inst in path.design.instances:
        nodes = []
        for port in subckts[inst.cell].ports:
            if port.upper() in ("VDD", "VSS"):
                nodes.append(port.upper())
            elif port not in inst.pins:
                raise PathError(f"{path.name}: {inst.name} leaves {port} unconnected")
            elif inst.pins[port] in path.constants:
                nodes.append(inst.pins[port])
            else:
                nodes.append(spice_node(pin_node(inst.name, port)))
        instances.append(f"X{inst.name} {' '.join(nodes)} {inst.cell}")
    loads = [f"Cload_{port} {port} 0 {OUTPUT_LOAD:.6e}" for port in path.design.outputs]
    launches = []
    probes = probes_of(path)
    for number, launch in enumerate(("rise", "fall")):
        launches += launch_lines(number, launch, probes, corner.vdd, slew, stops[launch], drive)
    process = corner_point(corner.process)
    return render("path_transient.sp", top=path.name, corner=corner.name, vdd=f"{corner.vdd:.6g}",
                  temp=f"{corner.temp:g}", point=process.name, models=process.model_lines(),
                  includes="\n".join(f".include {extracted / f'{cell}.spice'}" for cell in path.cells),
                  ties="\n".join(ties), instances="\n".join(instances), wires="\n".join(spice_lines(nets)),
                  loads="\n".join(loads), launches="\n".join(launches))


def spice_failure(record: dict | None, probes: list[Probe], vdd: float, final_edge: str) -> str:
    if record is None:
        return "no completion line"
    missing = [f"{kind}{index}" for index in range(len(probes)) for kind in "tab"
               if not math.isfinite(record.get(f"{kind}{index}", math.nan))]
    if missing:
        return "measure failed: " + ",".join(missing)
    if record["reached"] < record["stop"] * (1 - 1e-4):
        return f"transient stopped at {record['reached']:.4e} s of {record['stop']:.4e} s"
    target = vdd if final_edge == "rise" else 0.0
    if abs(record["vend"] - target) > 0.1 * vdd:
        return f"output at {record['vend']:.4g} V at the window end"
    return ""


def run_spice(flow, timed: list[tuple[TimedPath, list, object, float, StaRun]], cells: dict,
              drives: dict | None = None) -> dict:
    """ngspice records of every (path, corner), both launches, with the window stretched on a failure. Drives are
    keyed by condition name and process point, the profile's own where none are given."""
    retries = int(flow.section("train")["window_retries"])
    drives = drives if drives is not None else load_drives(flow.build / "cells" / "drives.csv")
    records = {}
    pending = list(timed)
    for attempt in range(retries + 1):
        stretch = RETRY_STRETCH ** attempt
        runs, plans = [], {}
        for path, nets, corner, slew, sta in pending:
            drive = drives[(corner.condition.name, corner.process)]
            stops = {launch: 2 * slew * float(drive.edge(launch).span(slew))
                     + WINDOW_ARRIVALS * stretch * sta.pin(launch, OUTPUT_PORT).arrival * 1e-9
                     for launch in ("rise", "fall")}
            key = f"{corner.name}/{path.name}" + (f"/retry{attempt}" if attempt else "")
            runs.append(Run(key, deck_text(path, nets, cells, flow.build / "extracted", corner, slew, stops, drive)))
            plans[key] = (path, nets, corner, slew, sta)
        still = []
        for result in run_many(runs, flow.kit, flow.build / "runs" / "paths", flow.jobs):
            path, nets, corner, slew, sta = plans[result.key]
            probes = probes_of(path)
            by_launch = {int(record["launch"]): record for record in result.records if "launch" in record}
            failures = {}
            for number, launch in enumerate(("rise", "fall")):
                failure = spice_failure(by_launch.get(number), probes, corner.vdd, probes[-1].edges[launch])
                if failure:
                    failures[launch] = failure
            if failures and attempt < retries:
                still.append(plans[result.key])
                continue
            if failures:
                raise PathError(f"{result.folder / 'deck.sp'}: " +
                                "; ".join(f"{launch} launch: {text}" for launch, text in failures.items()))
            records[(path.name, corner.name)] = {launch: by_launch[number]
                                                 for number, launch in enumerate(("rise", "fall"))}
        pending = still
        if not pending:
            break
    return records


# OPENSTA

def sta_settings(root: Path, path: TimedPath, library: Path, spef: Path, sdf: Path, slew: float) -> dict:
    return {"library": library, "netlist": root / "paths" / f"{path.name}.v", "top": path.name,
            "sdc": root / "paths" / f"{path.name}.sdc", "spef": spef, "sdf_out": sdf,
            "input_slew": f"{slew * 1e9:.6g}", "output_load": f"{OUTPUT_LOAD * 1e12:.6g}"}


def sdf_agrees(first: float, second: float) -> bool:
    return abs(first - second) <= SDF_TOLERANCE_NS + SDF_RELATIVE * max(abs(first), abs(second))


def sdf_read_back(folder: Path, settings: dict, timed: StaRun, build: Path | None = None) -> StaRun:
    """Times the path again from the SDF alone; the arrival at out must be the SPEF run's."""
    again = dict(settings)
    again.pop("spef")
    again.pop("sdf_out")
    again["sdf_in"] = settings["sdf_out"]
    back = run_sta(folder, again, f"{settings['top']}_read_sdf", build)
    for launch in ("rise", "fall"):
        first, second = timed.pin(launch, OUTPUT_PORT).arrival, back.pin(launch, OUTPUT_PORT).arrival
        if not sdf_agrees(first, second):
            raise PathError(f"{folder}: {launch} launch arrives at {second} ns from the SDF and {first} ns "
                            f"from the SPEF")
    return back


def time_corner(flow, path: TimedPath, cells: dict, corner, library: Path, slew: float,
                read_back: bool = True) -> tuple:
    folder = flow.build / "paths" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    nets = nets_of(path, cells)
    spef = folder / f"{path.name}.spef"
    spef.write_text(spef_text(path, nets, cells))
    settings = sta_settings(flow.root, path, library, spef, folder / f"{path.name}.sdf", slew)
    sta = run_sta(folder, settings, path.name, flow.build)
    if path.constants and not sta.disabled:
        raise PathError(f"{folder / path.name}.log: side inputs held, but no arc disabled under case analysis")
    if read_back:
        sdf_read_back(folder, settings, sta, flow.build)
    return nets, sta


def load_cells(flow) -> dict:
    arcs = flow.build / "cells" / "arcs.json"
    if not arcs.exists():
        raise PathError(f"{arcs}: missing, run 'make arcs'")
    return json.loads(arcs.read_text())["cells"]
