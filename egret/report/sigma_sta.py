import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from egret.liberty import grid
from egret.liberty.read import parsed, read_arcs, unquote
from egret.liberty.writer import SIGMA_TABLES
from egret.paths.sta import NOISE
from egret.report.check import CheckError, Verdict

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "report_sigma.tcl"
SENSE = re.compile(r"^Arc sense: (\S+)$")
HEADING = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
REPORTED = re.compile(r"^(Delay|Slew)( sigma\((early|late)\))? = (.*)$")
SIGMA_OF = {nominal: sigma for sigma, nominal in SIGMA_TABLES.items()}
AGREES = 2.0 ** -20                      # OpenSTA holds table values in single precision
PRINTED = 1e-11                          # report_dcalc -digits 12, library units
INTERPOLATED = 1e-5                      # OpenSTA's bilinear interpolation in single precision

# (cell, related pin, output pin, when)
READ_BACK = (("sg13g2_inv_8", "A", "Y", None),
             ("sg13g2_xor2_1", "A", "X", "B"),
             ("sg13g2_xor2_1", "A", "X", None))


# OPENSTA READS THE SIGMA BACK

def one_cell_netlist(cell: str, input_pin: str, output_pin: str, side_pins=()) -> str:
    ports = ["in", "out"] + [f"side_{pin}" for pin in side_pins]
    connections = [f".{input_pin}(in)", f".{output_pin}(out)"] + [f".{pin}(side_{pin})" for pin in side_pins]
    inputs = "".join(f"  input {port};\n" for port in ports if port != "out")
    return (f"module one_cell ({', '.join(ports)});\n{inputs}  output out;\n"
            f"  {cell} u1 ({', '.join(connections)});\nendmodule\n")


def parse_dcalc(text: str) -> dict:
    """(arc sense, output edge, figure) -> reported value, figure Delay, Slew, Delay sigma(early) and so on."""
    values, senses, sense, edge = {}, set(), None, None
    for line in text.splitlines():
        line = line.strip()
        opened = SENSE.match(line)
        if opened:
            sense, edge = opened.group(1), None
            if sense in senses:
                raise CheckError(f"report_dcalc reports two {sense} arcs")
            senses.add(sense)
            continue
        heading = HEADING.match(line)
        if heading:
            edge = "rise" if heading.group(4) == "^" else "fall"
            continue
        reported = REPORTED.match(line)
        if reported:
            if sense is None or edge is None:
                raise CheckError(f"report_dcalc value before any arc sense and heading: {line}")
            name = reported.group(1) + (f" sigma({reported.group(3)})" if reported.group(2) else "")
            try:
                value = float(reported.group(4))
            except ValueError:
                raise CheckError(f"unparsed report_dcalc line: {line}") from None

            # A non_unate arc is printed once for each input edge, from the same table.
            if values.setdefault((sense, edge, name), value) != value:
                raise CheckError(f"report_dcalc gives the {sense} {edge} {name} as both "
                                 f"{values[(sense, edge, name)]} and {value}")
    return values


def agrees(reported: float, written: float, on_grid: bool = True) -> bool:
    share = AGREES if on_grid else INTERPOLATED
    return abs(reported - written) <= share * abs(written) + PRINTED


def report_sigma(path: Path, work: Path, cell: str, input_pin: str, output_pin: str, side_pins, slew: float,
                 load: float) -> dict:
    """OpenSTA's report_dcalc of every arc between two pins at one slew and load, in library units, parsed."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "one_cell.v").write_text(one_cell_netlist(cell, input_pin, output_pin, side_pins))
    wrapper = work / "report_sigma.tcl"
    wrapper.write_text(f"set library {{{Path(path).resolve()}}}\nset netlist {{{work / 'one_cell.v'}}}\n"
                       f"set input_pin {input_pin}\nset output_pin {output_pin}\n"
                       f"set input_slew {slew!r}\nset output_load {load!r}\nsource {SCRIPT}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(wrapper)], capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, cwd=work)
    log = result.stdout + result.stderr
    (work / "report_sigma.log").write_text(log)
    noisy = [line for line in log.splitlines() if NOISE.search(line)]
    if result.returncode != 0 or noisy or "SIGMA REPORTED" not in log:
        raise CheckError(f"{wrapper}: OpenSTA failed or warned: {(noisy or [log.strip()[-300:]])[0]}")
    return parse_dcalc(log)


def arc_name(cell: str, related_pin: str, pin: str, when) -> str:
    return f"{cell} {related_pin}->{pin} " + (f"when {when}" if when else "unconditional")


def find_arc(path: Path, library, written: list, cell: str, related_pin: str, pin: str, when):
    """The arc as read, its timing sense and the cell's other inputs. OpenSTA prints no when, so the
    sense must single the arc out among those between the two pins."""
    name = arc_name(cell, related_pin, pin, when)
    arcs = [arc for arc in written
            if (arc.cell, arc.related_pin, arc.pin, arc.when) == (cell, related_pin, pin, when)]
    if len(arcs) != 1:
        raise CheckError(f"{path}: {len(arcs)} arcs {name}")

    pins = [group for found in library.get_groups("cell") if unquote(found.args[0]) == cell
            for group in found.get_groups("pin")]
    side_pins = [unquote(group.args[0]) for group in pins
                 if unquote(group["direction"]) == "input" and unquote(group.args[0]) != related_pin]
    senses = {}
    for group in pins:
        if unquote(group.args[0]) != pin:
            continue
        for timing in group.get_groups("timing"):
            if unquote(timing["related_pin"]) == related_pin:
                condition, sense = timing.get("when"), timing.get("timing_sense")
                condition = unquote(condition) if condition is not None else None
                senses[condition] = unquote(sense) if sense is not None else None
    sense = senses[when]
    if sense is None or list(senses.values()).count(sense) != 1:
        raise CheckError(f"{path}: {name} has timing sense {sense}, which does not single it out "
                         f"among {sorted(map(str, senses.values()))}")
    return arcs[0], sense, side_pins


def judge_sta_sigma(libraries: dict, folder: Path, arcs=READ_BACK, row: int = 1, column: int = 2,
                    kinds: tuple = ("cell_rise", "cell_fall")) -> Verdict:
    """OpenSTA's figure of each table kind of each arc with its early and late sigma, against the file: at one
    index point of each table, and off the grid in both axes in its last interval, where OpenSTA interpolates."""
    if shutil.which("sta") is None:
        raise CheckError("OpenSTA (sta) is not on PATH")
    lines, passed = [], True
    for corner, path in sorted(libraries.items()):
        if path is None:
            continue
        library, scale = parsed(path)
        written = read_arcs(path)
        for cell, related_pin, pin, when in arcs:
            arc, sense, side_pins = find_arc(path, library, written, cell, related_pin, pin, when)
            name = arc_name(cell, related_pin, pin, when)
            label = f"{cell}_{related_pin}_{pin}_" + (when.replace("!", "not_").replace("&", "_and_")
                                                      if when else "unconditional")
            faults = []
            for kind in kinds:
                edge = "rise" if "rise" in kind else "fall"
                figure = "Delay" if kind.startswith("cell_") else "Slew"
                index_1, index_2, values = (np.asarray(part) / unit for part, unit in
                                            zip(arc.tables[kind], (scale["time"], scale["capacitance"], scale["time"])))
                if not arc.sigma.get(SIGMA_OF[kind]):
                    raise CheckError(f"{path}: {name} has no {SIGMA_OF[kind]}")
                sigma = arc.sigma[SIGMA_OF[kind]][0][2] / scale["time"]
                places = {"grid": (index_1[row], index_2[column]),
                          "last interval": ((index_1[-2] + index_1[-1]) / 2, (index_2[-2] + index_2[-1]) / 2)}
                for place, (slew, load) in places.items():
                    work = folder / corner / label / kind / place.replace(" ", "_")
                    reported = report_sigma(path, work, cell, related_pin, pin, side_pins, float(slew), float(load))
                    expected_value = grid.bilinear(index_1, index_2, values, slew, load)
                    expected_sigma = grid.bilinear(index_1, index_2, sigma, slew, load)
                    for figure_name, expected in ((figure, expected_value),
                                                  (f"{figure} sigma(early)", expected_sigma),
                                                  (f"{figure} sigma(late)", expected_sigma)):
                        key = (sense, edge, figure_name)
                        if key not in reported:
                            raise CheckError(f"{work / 'report_sigma.log'}: no '{figure_name}' of the {edge} edge "
                                             f"of the {sense} arc")
                        if not agrees(reported[key], expected, place == "grid"):
                            faults.append(f"{kind} {place} {figure_name} {reported[key]:.7g} reported, "
                                          f"{expected:.7g} written")
            if faults:
                passed = False
                lines += [f"FAIL {corner} {name}: {fault}" for fault in faults]
            else:
                lines.append(f"{corner} {name} ({sense}): each table and its sigma, early and late, as written "
                             f"at index ({row}, {column}) and interpolated in the last interval")
    if not lines:
        raise CheckError("no library written, so OpenSTA read no sigma")
    return Verdict("OpenSTA reads the written sigma", passed, lines)
