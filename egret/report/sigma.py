import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd

from egret.liberty import grid
from egret.liberty.read import KINDS, SIGMA_KINDS, parsed, read_arcs
from egret.liberty.writer import SIGMA_TABLES
from egret.model.sigma import SIGMA_FIGURES, SigmaError, SigmaModels
from egret.paths.sta import NOISE
from egret.report.check import CheckError, Verdict

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "report_sigma.tcl"
HEADING = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
REPORTED = re.compile(r"^(Delay|Slew)( sigma\((early|late)\))? = (\S+)$")
SIGMA_OF = {nominal: sigma for sigma, nominal in SIGMA_TABLES.items()}
AGREES = 2.0 ** -20                      # OpenSTA holds table values in single precision
PRINTED = 1e-11                          # report_dcalc -digits 12, library units
INTERPOLATED = 1e-5                      # OpenSTA's bilinear interpolation in single precision


# HELD-OUT MONTE CARLO

def judge_heldout(sets_table: pd.DataFrame, models: SigmaModels, sets: list, edges: list) -> tuple[Verdict, list]:
    """sigma/mu that the model predicts at each held-out set's corner against the set's own samples."""
    lines, rows, passed = [], [], True
    heldout = [item for item in sets if item.role == "heldout"]
    if not heldout:
        raise CheckError("the profile has no held-out Monte Carlo set")
    for item in heldout:
        mine = sets_table[sets_table["set"] == item.number]
        if mine.empty:
            raise CheckError(f"held-out Monte Carlo {item.name} ({item.corner}) has no measured spread")
        wanted = {edge.key for edge in edges} if item.edges == "all" else None
        keys = set(mine.edge_key)
        if wanted is not None and keys != wanted:
            raise CheckError(f"{item.name}: {len(keys)} arc edges measured, the profile has {len(wanted)}")
        cells = {edge.cell for edge in edges}
        covered = {key.split("/")[0] for key in keys}
        if covered != cells:
            raise CheckError(f"{item.name}: no arc edge of {', '.join(sorted(cells - covered))}")
        for key in sorted(keys):
            for figure in SIGMA_FIGURES:
                row = mine[(mine.edge_key == key) & (mine.figure == figure)]
                if len(row) != 1:
                    raise CheckError(f"{item.name}: {len(row)} rows for {key} {figure}")
                row = row.iloc[0]
                if int(row["samples"]) != item.samples:
                    raise CheckError(f"{item.name}: {key} has {row['samples']} samples, {item.samples} planned")
                measured = float(row["ratio"])
                predicted = models.ratio(key, figure, float(row["predictor"]))
                error = 100 * (predicted - measured) / measured
                ok = bool(abs(error) <= item.bound_pct)
                passed &= ok
                rows.append({"set": item.number, "corner": item.corner, "edge_key": key, "figure": figure,
                             "samples": item.samples, "measured": measured, "predicted": predicted,
                             "error_pct": error, "bound_pct": item.bound_pct, "passed": ok})
                if not ok:
                    lines.append(f"FAIL {item.corner} {key} {figure}: sigma/mu {predicted:.4f} predicted, "
                                 f"{measured:.4f} from {item.samples} samples, {error:+.1f} % (bound {item.bound_pct:g} %)")
        judged = [row for row in rows if row["set"] == item.number]
        worst = max(judged, key=lambda row: abs(row["error_pct"]))
        lines.append(f"{item.corner}: {len(judged)} figures of {len(keys)} arc edges, worst {worst['edge_key']} "
                     f"{worst['figure']} {worst['error_pct']:+.1f} % (bound {item.bound_pct:g} %)")
    return Verdict("sigma against held-out Monte Carlo", passed, lines), rows


# LVF IN EVERY WRITTEN LIBRARY

def judge_lvf(libraries: dict) -> Verdict:
    """Every timing arc of every written library carries the four sigma tables, early_and_late, on its
    nominal table's index, positive everywhere."""
    lines, passed, written = [], True, 0
    for corner, path in sorted(libraries.items()):
        if path is None:
            continue
        written += 1
        arcs = read_arcs(path)
        faults = []
        for arc in arcs:
            where = f"{arc.cell} {arc.related_pin}->{arc.pin}" + (f" when {arc.when}" if arc.when else "")
            for kind in KINDS:
                tables = (arc.sigma or {}).get(SIGMA_OF[kind], [])
                if [table[3] for table in tables] != ["early_and_late"]:
                    faults.append(f"{where}: {SIGMA_OF[kind]} sigma types {[table[3] for table in tables]}")
                    continue
                index_1, index_2, values, _ = tables[0]
                nominal = arc.tables[kind]
                if not (np.array_equal(index_1, nominal[0]) and np.array_equal(index_2, nominal[1])):
                    faults.append(f"{where}: {SIGMA_OF[kind]} index differs from {kind}")
                elif not np.all(values > 0):
                    faults.append(f"{where}: {SIGMA_OF[kind]} not positive everywhere")
        if faults:
            passed = False
            lines += [f"FAIL {corner}: {fault}" for fault in faults]
        else:
            lines.append(f"{corner}: {len(arcs)} timing arcs, each with {len(SIGMA_KINDS)} sigma tables")
    if not written:
        raise CheckError("no library written, so no LVF to judge")
    return Verdict("LVF in every written library", passed, lines)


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


def load_sets(path: Path) -> pd.DataFrame:
    if not path.exists():
        raise CheckError(f"{path}: missing, run 'make models'")
    try:
        return pd.read_csv(path)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise CheckError(f"{path}: {error}") from None


def run_sigma_checks(flow, libraries: dict, reports: Path) -> list[Verdict]:
    from egret.cells.montecarlo import read_sets
    from egret.cells.train import edges_of
    from egret.report.sigma_report import write_sigma_report

    try:
        models = SigmaModels.load(flow.build / "models" / "sigma.csv")
    except SigmaError as error:
        raise CheckError(str(error)) from None
    sets, edges = read_sets(flow), edges_of(flow)
    table = load_sets(flow.build / "models" / "sigma_sets.csv")
    verdict, rows = judge_heldout(table, models, sets, edges)
    pd.DataFrame(rows).to_csv(reports / "sigma.csv", index=False, float_format="%.4g")
    write_sigma_report(flow, sets, table, rows, edges)
    return [verdict, judge_lvf(libraries), judge_sta_sigma(libraries, reports / "sigma_sta")]
