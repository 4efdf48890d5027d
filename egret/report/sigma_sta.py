import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from egret.liberty import grid
from egret.liberty.read import KINDS, parsed, read_arcs
from egret.liberty.writer import SIGMA_TABLES
from egret.paths.sta import NOISE
from egret.report.check import CheckError, Verdict

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "report_sigma.tcl"
HEADING = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
REPORTED = re.compile(r"^(Delay|Slew)( sigma\((early|late)\))? = (\S+)$")
SIGMA_OF = {nominal: sigma for sigma, nominal in SIGMA_TABLES.items()}
AGREES = 2.0 ** -20                      # OpenSTA holds table values in single precision
PRINTED = 1e-11                          # report_dcalc -digits 12, library units
INTERPOLATED = 1e-5                      # OpenSTA's bilinear interpolation in single precision


# OPENSTA READS THE SIGMA BACK

def one_cell_netlist(cell: str, input_pin: str, output_pin: str) -> str:
    return (f"module one_cell (in, out);\n  input in;\n  output out;\n"
            f"  {cell} u1 (.{input_pin}(in), .{output_pin}(out));\nendmodule\n")


def parse_dcalc(text: str) -> dict:
    """(output edge, figure) -> reported value, figure Delay, Slew, Delay sigma(early) and so on."""
    values, edge = {}, None
    for line in text.splitlines():
        line = line.strip()
        heading = HEADING.match(line)
        if heading:
            edge = "rise" if heading.group(4) == "^" else "fall"
            continue
        reported = REPORTED.match(line)
        if reported:
            if edge is None:
                raise CheckError(f"report_dcalc value before any arc heading: {line}")
            name = reported.group(1) + (f" sigma({reported.group(3)})" if reported.group(2) else "")
            try:
                values[(edge, name)] = float(reported.group(4))
            except ValueError:
                raise CheckError(f"unparsed report_dcalc line: {line}") from None
    return values


def agrees(reported: float, written: float, on_grid: bool = True) -> bool:
    share = AGREES if on_grid else INTERPOLATED
    return abs(reported - written) <= share * abs(written) + PRINTED


def report_sigma(path: Path, work: Path, cell: str, input_pin: str, output_pin: str, slew: float,
                 load: float) -> dict:
    """OpenSTA's report_dcalc of one arc at one slew and load, in library units, parsed."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "one_cell.v").write_text(one_cell_netlist(cell, input_pin, output_pin))
    wrapper = work / "report_sigma.tcl"
    wrapper.write_text(f"set library {{{path}}}\nset netlist {{{work / 'one_cell.v'}}}\n"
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


def judge_sta_sigma(libraries: dict, folder: Path, cell: str = "sg13g2_inv_8", row: int = 1,
                    column: int = 2) -> Verdict:
    """OpenSTA's delay and slew of one arc with their early and late sigma, against the file: at one index
    point of each table, and off the grid in both axes in its last interval, where OpenSTA interpolates."""
    if shutil.which("sta") is None:
        raise CheckError("OpenSTA (sta) is not on PATH")
    lines, passed = [], True
    for corner, path in sorted(libraries.items()):
        if path is None:
            continue
        _, scale = parsed(path)
        arcs = [arc for arc in read_arcs(path) if arc.cell == cell and arc.when is None]
        if len(arcs) != 1:
            raise CheckError(f"{path}: {len(arcs)} unconditional arcs of {cell}")
        arc = arcs[0]
        faults = []
        for kind in KINDS:
            edge = "rise" if "rise" in kind else "fall"
            figure = "Delay" if kind.startswith("cell_") else "Slew"
            index_1, index_2, values = (np.asarray(part) / unit for part, unit in
                                        zip(arc.tables[kind], (scale["time"], scale["capacitance"], scale["time"])))
            sigma = arc.sigma[SIGMA_OF[kind]][0][2] / scale["time"]
            places = {"grid": (index_1[row], index_2[column]),
                      "last interval": ((index_1[-2] + index_1[-1]) / 2, (index_2[-2] + index_2[-1]) / 2)}
            for place, (slew, load) in places.items():
                work = folder / corner / kind / place.replace(" ", "_")
                reported = report_sigma(path, work, cell, arc.related_pin, arc.pin, float(slew), float(load))
                expected_value = grid.bilinear(index_1, index_2, values, slew, load)
                expected_sigma = grid.bilinear(index_1, index_2, sigma, slew, load)
                for name, expected in ((figure, expected_value), (f"{figure} sigma(early)", expected_sigma),
                                       (f"{figure} sigma(late)", expected_sigma)):
                    if (edge, name) not in reported:
                        raise CheckError(f"{work / 'report_sigma.log'}: no '{name}' of the {edge} edge")
                    if not agrees(reported[(edge, name)], expected, place == "grid"):
                        faults.append(f"{kind} {place} {name} {reported[(edge, name)]:.7g} reported, "
                                      f"{expected:.7g} written")
        if faults:
            passed = False
            lines += [f"FAIL {corner} {cell}: {fault}" for fault in faults]
        else:
            lines.append(f"{corner} {cell} {arc.related_pin}->{arc.pin}: each table and its sigma, early and late, "
                         f"as written at index ({row}, {column}) and interpolated in the last interval")
    if not lines:
        raise CheckError("no library written, so OpenSTA read no sigma")
    return Verdict("OpenSTA reads the written sigma", passed, lines)
