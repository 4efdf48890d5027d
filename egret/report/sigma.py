from pathlib import Path

import numpy as np
import pandas as pd

from egret.liberty.read import KINDS, read_arcs
from egret.liberty.writer import SIGMA_TABLES
from egret.model.sigma import (INTERVAL, SIGMA_FIGURES, WRITTEN_FIGURES, SigmaError, SigmaModels, heldout_errors,
                               sigma_corners)
from egret.report.check import CheckError, Verdict

SIGMA_OF = {nominal: sigma for sigma, nominal in SIGMA_TABLES.items()}


def carried_sigma(path: Path) -> list[str]:
    """Names of the sigma tables that a written library carries on any arc."""
    return sorted({name for arc in read_arcs(path) for name in (arc.sigma or {})})


# HELD-OUT MONTE CARLO

def judge_heldout(errors: pd.DataFrame, sets: list, planned: dict, excluded: pd.DataFrame,
                  libraries: dict) -> Verdict:
    """Every held-out pair within its bound, or the pair in excluded.csv and its corner's LVF withheld.

    The pairs judged are the pairs planned for the set, each with both figures. The plan's cover of every cell,
    every kind of point and a rising output where one is wanted is checked where the pairs are drawn
    (montecarlo.coverage)."""
    lines, passed = [], True
    heldout = [item for item in sets if item.role == "heldout"]
    if not heldout:
        raise CheckError("the profile has no held-out Monte Carlo set")
    sigma_rows = excluded[excluded.scope == "sigma"] if not excluded.empty else excluded
    listed = {(row["corner"], f"{row['cell']}/{row['arc']}/{row['edge']}", row["kind"])
              for row in sigma_rows.to_dict("records")}
    for item in heldout:
        mine = errors[errors["set"] == item.number] if not errors.empty else errors
        if mine.empty:
            raise CheckError(f"held-out Monte Carlo {item.name} ({item.corner}) has no judged pair")
        if item.number not in planned:
            raise CheckError(f"{item.name}: no planned pairs")
        judged = {(row.edge_key, row.kind) for row in mine.itertuples(index=False)}
        wanted = set(planned[item.number])
        if judged != wanted:
            raise CheckError(f"{item.name}: pairs judged and planned differ: {sorted(judged ^ wanted)[:4]}")
        for key, group in mine.groupby(["edge_key", "kind"]):
            if sorted(group.figure) != sorted(SIGMA_FIGURES):
                raise CheckError(f"{item.name}: {key} has figures {sorted(group.figure)}")
        misses = mine[~mine.passed.astype(bool) & mine.written.astype(bool)]
        unwritten = mine[~mine.written.astype(bool)]
        want = {(item.corner, row.edge_key, row.kind) for row in misses.itertuples(index=False)}
        have = {entry for entry in listed if entry[0] == item.corner}
        library = libraries.get(item.corner)
        carried = carried_sigma(library) if library else []
        if want and carried:
            passed = False
            lines.append(f"FAIL {item.corner}: {len(want)} held-out sigmas missed, but the library carries "
                         f"{', '.join(carried)}")
        for corner, key, kind in sorted(want):
            pair = misses[(misses.edge_key == key) & (misses.kind == kind)]
            worst = float(pair.judged_pct.loc[pair.judged_pct.abs().idxmax()])
            if (corner, key, kind) not in have:
                passed = False
                lines.append(f"FAIL {corner} {key} at the {kind} point: sigma off by {worst:+.2f} % past its "
                             f"interval, not in excluded.csv")
            else:
                lines.append(f"withheld at {corner}: {key} at the {kind} point, sigma off by {worst:+.2f} % past "
                             f"its interval")
        for corner, key, kind in sorted(have - want):
            passed = False
            lines.append(f"FAIL {corner} {key} at the {kind} point: in excluded.csv but within the bound")
        written = mine[mine.written.astype(bool)]
        worst = written.loc[written.judged_pct.abs().idxmax()]
        figures = " and ".join(WRITTEN_FIGURES)
        lines.append(f"{item.corner}: {len(written)} {figures} figures of {len(mine) // 2} pairs, {len(misses)} past "
                     f"{item.bound_pct:g} % beyond the {100 * INTERVAL:g} % interval, worst {worst.edge_key} "
                     f"{worst.figure} at the {worst.kind} point {worst.judged_pct:+.1f} % "
                     f"({worst.error_pct:+.1f} % against the sample sigma)")
        for figure, group in unwritten.groupby("figure"):
            worst = group.loc[group.judged_pct.abs().idxmax()]
            past = int((group.judged_pct.abs() > item.bound_pct).sum())
            lines.append(f"not written, {figure}: {past} of {len(group)} past {item.bound_pct:g} %, worst "
                         f"{worst.edge_key} at the {worst.kind} point {worst.judged_pct:+.1f} %")
    return Verdict("sigma against held-out Monte Carlo", passed, lines)


# LVF IN EVERY WRITTEN LIBRARY

def judge_lvf(libraries: dict, trained: set, kinds: tuple = ("cell_rise", "cell_fall")) -> Verdict:
    """Every timing arc of a written library whose corner has sigma (trained at the corner and judged by a
    held-out set there) carries the sigma tables of the written figures, early_and_late, on its nominal table's
    index, positive everywhere, and no other sigma table. A library of any other corner carries none."""
    lines, passed, written = [], True, 0
    for corner, path in sorted(libraries.items()):
        if path is None:
            continue
        written += 1
        if corner not in trained:
            carried = carried_sigma(path)
            if carried:
                passed = False
                lines.append(f"FAIL {corner}: no sigma is trained and held within its bound here, but the library "
                             f"carries {', '.join(carried)}")
            else:
                lines.append(f"{corner}: no sigma trained and held within its bound, no sigma table written")
            continue
        arcs = read_arcs(path)
        faults = []
        for arc in arcs:
            where = f"{arc.cell} {arc.related_pin}->{arc.pin}" + (f" when {arc.when}" if arc.when else "")
            for kind in KINDS:
                tables = (arc.sigma or {}).get(SIGMA_OF[kind], [])
                if kind not in kinds:
                    if tables:
                        faults.append(f"{where}: {SIGMA_OF[kind]} written, but its figure's sigma is not")
                    continue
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
            lines.append(f"{corner}: {len(arcs)} timing arcs, each with the sigma tables {', '.join(SIGMA_OF[kind] for kind in kinds)}")
    if not written:
        raise CheckError("no library written, so no LVF to judge")
    return Verdict("LVF in every written library", passed, lines)


def judge_written(errors: pd.DataFrame, libraries: dict, trained: set, edges: list) -> Verdict:
    """The written LVF of each held-out pair, interpolated at its point, against the pair's Monte Carlo sigma
    interval under the set's bound."""
    from egret.liberty.grid import bilinear
    from egret.model.sigma import past_interval

    by_key = {edge.key: edge for edge in edges}
    lines, passed, judged = [], True, 0
    for corner in sorted(trained):
        path = libraries.get(corner)
        if path is None:
            continue
        arcs = {(arc.cell, arc.related_pin, arc.when): arc for arc in read_arcs(path)}
        mine = errors[(errors.corner == corner) & errors.written.astype(bool) & (errors.figure == "delay")]
        for row in mine.itertuples(index=False):
            edge = by_key[row.edge_key]
            arc = arcs.get((edge.cell, edge.pin, edge.when))
            tables = (arc.sigma or {}).get(SIGMA_OF[f"cell_{edge.edge}"], []) if arc is not None else []
            if len(tables) != 1:
                raise CheckError(f"{path}: {edge.key} carries {len(tables)} {SIGMA_OF[f'cell_{edge.edge}']} tables")
            index_1, index_2, values, _ = tables[0]
            written = float(bilinear(index_1, index_2, values, row.slew, row.load))
            error = past_interval(written, row.sigma_low, row.sigma_high)
            judged += 1
            mark = "pass" if abs(error) <= row.bound_pct else "FAIL"
            passed &= mark == "pass"
            lines.append(f"{mark} {corner} {edge.key} at the {row.kind} point: written {written * 1e9:.4g} ns, "
                         f"Monte Carlo {row.sigma * 1e9:.4g} ns ({row.sigma_low * 1e9:.4g} to "
                         f"{row.sigma_high * 1e9:.4g}), {error:+.1f} % past the interval (bound {row.bound_pct:g} %)")
    if not judged:
        lines.append("no LVF written, so none judged at the held-out pairs")
    return Verdict("written LVF at the held-out pairs", passed, lines)


def load_sets(path: Path) -> pd.DataFrame:
    if not path.exists():
        raise CheckError(f"{path}: missing, run 'make models'")
    try:
        return pd.read_csv(path)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise CheckError(f"{path}: {error}") from None


def run_sigma_checks(flow, libraries: dict, reports: Path, excluded: pd.DataFrame) -> list[Verdict]:
    from egret.cells.montecarlo import MonteCarloError, read_sets, set_pairs
    from egret.cells.train import edges_of
    from egret.report.sigma_report import write_sigma_report
    from egret.report.sigma_sta import judge_sta_sigma

    sets, edges = read_sets(flow), edges_of(flow)
    table = load_sets(flow.build / "models" / "sigma_sets.csv")
    try:
        models = SigmaModels.load(flow.build / "models" / "sigma.csv")
        errors = heldout_errors(table, models, sets)
    except SigmaError as error:
        raise CheckError(str(error)) from None
    try:
        planned = {item.number: [(edge.key, kind) for edge, kind in set_pairs(flow, item, edges)]
                   for item in sets if item.role == "heldout"}
    except MonteCarloError as error:
        raise CheckError(str(error)) from None
    verdict = judge_heldout(errors, sets, planned, excluded, libraries)
    errors.to_csv(reports / "sigma.csv", index=False, float_format="%.4g")
    # A corner with a held-out sigma miss is written without LVF.
    missed = set(errors[~errors.passed.astype(bool) & errors.written.astype(bool)].corner)
    trained = sigma_corners(flow.corners, models, sets) - missed
    write_sigma_report(flow, sets, table, errors, edges, trained)
    with_lvf = {name: path for name, path in libraries.items() if name in trained and path is not None}
    withheld = sorted(name for name in missed if libraries.get(name) is not None)
    if with_lvf or not withheld:
        read = judge_sta_sigma(with_lvf, reports / "sigma_sta")
    else:
        read = Verdict("OpenSTA reads the written sigma", True,
                       [f"{name}: LVF withheld for its held-out sigma misses, so no library carries sigma to read"
                        for name in withheld])
    return [verdict, judge_lvf(libraries, trained), judge_written(errors, libraries, trained, edges), read]
