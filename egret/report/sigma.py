from pathlib import Path

import numpy as np
import pandas as pd

from egret.liberty.read import KINDS, SIGMA_KINDS, read_arcs
from egret.liberty.writer import SIGMA_TABLES
from egret.model.sigma import SIGMA_FIGURES, SigmaError, SigmaModels
from egret.report.check import CheckError, Verdict

SIGMA_OF = {nominal: sigma for sigma, nominal in SIGMA_TABLES.items()}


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
    from egret.report.sigma_sta import judge_sta_sigma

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
