import csv
import itertools
import re
import tomllib
from collections import Counter
from decimal import ROUND_HALF_EVEN, Decimal, InvalidOperation
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from egret.cells.gate import GATE_SETS, too_close
from egret.liberty.grid import bilinear
from egret.liberty.read import read_arcs

FIGURE_TABLES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
                 ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}
MEASURED_ERROR = re.compile(r"(-?[0-9]+(?:\.[0-9]+)?) ?%")
LEFT_OUT = "left out"
PENDING_DIGITS = 2                      # decimals of a pending row's error, as excluded.csv rounds it
UNSEEN_COLUMNS = ["corner", "edge", "gate", "figure", "points", "status", "slew", "load", "worst_pct", "worst_ps",
                  "ratio", "median_pct"]


class CheckError(RuntimeError):
    pass


@dataclass
class Verdict:
    name: str
    passed: bool
    lines: list


# PENDING LIST

def read_pending(path: Path) -> list[tuple[str, str]]:
    if not path.exists():
        raise CheckError(f"{path}: pending list missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise CheckError(f"{path}:{number}: row without key and reason: {text!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def exclusion_keys(row: dict, profile: str, config: str) -> list[str]:
    if row["scope"] == "corner":
        return [f"{config}:liberty:{row['corner']}/present"]
    if row["scope"] == "edge":
        return [f"flow:arc:{profile}/{row['cell']}/{row['arc']}/{row['edge']}/{row['corner']}"]
    if row["scope"] == "sigma":
        if not row.get("kind"):
            raise CheckError(f"excluded.csv: sigma row of {row['cell']} {row['arc']} names no kind of point")
        return [f"flow:sigma:{profile}/{row['cell']}/{row['arc']}/{row['edge']}/{row['kind']}/{row['corner']}"]
    raise CheckError(f"excluded.csv: unknown scope '{row['scope']}'")


def own_row(key: str, profile: str, config: str) -> bool:
    first, _, rest = key.partition(":")
    if first == "flow":
        return rest.startswith((f"arc:{profile}/", f"sigma:{profile}/"))
    return first == config


def pending_figure_agrees(reason: str, measured: str) -> bool:
    """The first error in a pending reason, printed to two decimals, is within one last digit of the measured one.

    excluded.csv rounds the measured figure to that digit, so a figure next to a rounding step may land on
    either side of it. One digit is allowed and two are not."""
    found = MEASURED_ERROR.search(reason)
    if found is None:
        return False
    printed = found.group(1)
    if len(printed.partition(".")[2]) != PENDING_DIGITS:
        return False
    unit = Decimal(1).scaleb(-PENDING_DIGITS)
    try:
        want = Decimal(str(measured).strip())
    except InvalidOperation:
        want = Decimal("NaN")
    if not want.is_finite():
        raise CheckError(f"excluded.csv: measured error '{measured}' is not a number")
    have = Decimal(printed) / unit
    return abs(have - (want / unit).to_integral_value(ROUND_HALF_EVEN)) <= 1


def judge_exclusions(excluded: Path, pending: Path, profile: str, config: str) -> Verdict:
    if not excluded.exists():
        raise CheckError(f"{excluded}: missing, run 'make liberty'")
    with excluded.open() as handle:
        rows = list(csv.DictReader(handle))
    listed = {key: reason for key, reason in read_pending(pending)}
    lines, passed = [], True
    wanted = {}
    for row in rows:
        for key in exclusion_keys(row, profile, config):
            wanted[key] = row
    for key, row in sorted(wanted.items()):
        reason = listed.get(key)
        if reason is None:
            passed = False
            lines.append(f"FAIL {key} is left out of the library but has no pending row")
            continue
        if not reason.startswith(LEFT_OUT):
            passed = False
            lines.append(f"FAIL {key}: pending reason must start with '{LEFT_OUT}': {reason!r}")
            continue
        if row["worst_pct"] not in ("", None) and not pending_figure_agrees(reason, row["worst_pct"]):
            passed = False
            lines.append(f"FAIL {key}: pending row does not give the measured {row['worst_pct']} %: {reason!r}")
            continue
        lines.append(f"pass {key} left out and listed")
    for key, reason in sorted(listed.items()):
        if own_row(key, profile, config) and reason.startswith(LEFT_OUT) and key not in wanted:
            passed = False
            lines.append(f"FAIL {key}: pending row claims a miss that this build did not make")
    return Verdict("exclusions", passed, lines)


# UNSEEN POINTS

def judge_unseen(libraries: dict, heldout: pd.DataFrame, edges: list, corners: list, excluded: pd.DataFrame,
                 planned: Counter, bound_pct: float, bound_ps: float) -> tuple[Verdict, pd.DataFrame]:
    lines, passed, records = [], True, []
    for corner in corners:
        path = libraries.get(corner.name)
        out = excluded[excluded.corner == corner.name]
        if path is None:
            if (out.scope == "corner").any():
                lines.append(f"left out {corner.name}: {int((out.scope == 'edge').sum())} arc edges and "
                             f"{int((out.scope == 'sigma').sum())} held-out sigmas missed, no library written")
                rows = heldout[(heldout.condition == corner.condition.name) & (heldout.process == corner.process)]
                for (edge_key, gate), group in rows.groupby([rows.cell + "/" + rows.arc + "/" + rows.edge,
                                                             "round"]):
                    for figure in ("delay", "transition"):
                        records.append({"corner": corner.name, "edge": edge_key, "gate": GATE_SETS[int(gate)],
                                        "figure": figure, "points": len(group), "status": LEFT_OUT})
            else:
                passed = False
                lines.append(f"FAIL {corner.name}: neither written nor left out")
            continue
        if not out[out.scope != "sigma"].empty:
            passed = False
            lines.append(f"FAIL {corner.name}: written although excluded.csv leaves it out")
            continue
        arcs = {(arc.cell, arc.related_pin, arc.when): arc for arc in read_arcs(path)}
        for edge in edges:
            written = arcs.get((edge.cell, edge.pin, edge.when))
            if written is None:
                passed = False
                lines.append(f"FAIL {corner.name} {edge.key}: no arc in the written library")
                continue
            rows = heldout[(heldout.condition == corner.condition.name) & (heldout.process == corner.process)
                           & (heldout.cell == edge.cell) & (heldout.arc == edge.arc) & (heldout.edge == edge.edge)]
            wanted = planned[(corner.condition.name, corner.process, edge.key)]
            if len(rows) != wanted or wanted == 0:
                passed = False
                lines.append(f"FAIL {corner.name} {edge.key}: {len(rows)} unseen points, {wanted} planned")
                continue
            for (gate, group), figure in itertools.product(rows.groupby("round"), ("delay", "transition")):
                record, line = judge_points(written, (edge.edge, figure), group, corner.name, edge.key,
                                            GATE_SETS[int(gate)], bound_pct, bound_ps)
                passed &= record["status"] == "pass"
                records.append(record)
                lines.append(line)
        rows = heldout[(heldout.condition == corner.condition.name) & (heldout.process == corner.process)]
        ok, found, text = judge_slowest_states(corner.name, arcs, rows, edges, bound_pct, bound_ps)
        passed &= ok
        records += found
        lines += text
    return Verdict("unseen points", passed, lines), pd.DataFrame(records, columns=UNSEEN_COLUMNS)


def slowest_states(rows: pd.DataFrame, states: list) -> pd.DataFrame:
    """Greatest measured delay and slew over the states at the range corners, which every state shares."""
    keys = {(edge.arc, edge.edge) for edge in states}
    member = np.array([(arc, edge) in keys for arc, edge in zip(rows.arc, rows.edge)], dtype=bool)
    mine = rows[member & (rows["round"] == GATE_SETS.index("range")).to_numpy()]
    corners = []
    for (slew, load), group in mine.groupby(["slew", "load"]):
        if len(group) != len(keys) or set(zip(group.arc, group.edge)) != keys:
            raise CheckError(f"range corner ({slew:.4g} s, {load:.4g} F) holds {len(group)} of the "
                             f"{len(keys)} states of {states[0].cell} {states[0].pin} {states[0].edge}")
        corners.append({"slew": slew, "load": load, "delay": group.delay.max(), "transition": group.transition.max()})
    if len(corners) != 4:
        raise CheckError(f"{states[0].cell} {states[0].pin} {states[0].edge}: {len(corners)} range corners, 4 planned")
    return pd.DataFrame(corners)


def judge_slowest_states(corner: str, arcs: dict, rows: pd.DataFrame, edges: list, bound_pct: float,
                         bound_ps: float) -> tuple[bool, list, list]:
    passed, records, lines = True, [], []
    by_pin: dict[tuple, list] = {}
    for edge in edges:
        by_pin.setdefault((edge.cell, edge.pin, edge.edge), []).append(edge)
    for (cell, pin, output_edge), states in sorted(by_pin.items()):
        if len({edge.arc for edge in states}) < 2:
            continue
        written = arcs.get((cell, pin, None))
        key = f"{cell}/{pin}@*/{output_edge}"
        if written is None:
            passed = False
            lines.append(f"FAIL {corner} {key}: no unconditional arc in the written library")
            continue
        measured = slowest_states(rows, states)
        for figure in ("delay", "transition"):
            record, line = judge_points(written, (output_edge, figure), measured, corner, key,
                                        "range", bound_pct, bound_ps, " against the slowest state")
            passed &= record["status"] == "pass"
            records.append(record)
            lines.append(line)
    return passed, records, lines


def judge_points(written, figure_key: tuple, points: pd.DataFrame, corner: str, key: str, gate: str,
                 bound_pct: float, bound_ps: float, against: str = "") -> tuple[dict, str]:
    """One figure of one written arc against the measured points, as an unseen.csv record and a report line."""
    index_1, index_2, values = written.tables[FIGURE_TABLES[figure_key]]
    measured = points[figure_key[1]].to_numpy()
    table = bilinear(index_1, index_2, values, points.slew.to_numpy(), points["load"].to_numpy())
    worst, ratio = worst_error(table, measured, bound_pct, bound_ps)
    ok = ratio <= 1.0
    record = {"corner": corner, "edge": key, "gate": gate, "figure": figure_key[1], "points": len(points),
              "status": "pass" if ok else "miss", "slew": float(points.slew.iloc[worst]),
              "load": float(points["load"].iloc[worst]),
              "worst_pct": 100 * abs(table[worst] - measured[worst]) / abs(measured[worst]),
              "worst_ps": 1e12 * abs(table[worst] - measured[worst]), "ratio": ratio,
              "median_pct": float(np.median(100 * np.abs(table - measured) / np.abs(measured)))}
    line = (f"{'pass' if ok else 'FAIL'} {corner} {key} {gate} {figure_key[1]}{against}: "
            f"worst {record['worst_pct']:.2f} % "
            f"({record['worst_ps']:.1f} ps), bound {bound_pct:g} % or {bound_ps:g} ps")
    return record, line


def judge_signoff_corners(config: Path, libraries: dict, build: str) -> Verdict:
    """A corner of the sign-off configuration names its library exactly when that library is written."""
    if not config.exists():
        raise CheckError(f"{config}: sign-off configuration missing")
    try:
        entries = {entry["name"]: entry for entry in tomllib.loads(config.read_text()).get("corner", [])}
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{config}: {error}") from None
    lines, passed = [], True
    for corner, path in sorted(libraries.items()):
        entry = entries.get(corner)
        wanted = [f"{build}/lib/egret_sg13g2_{corner}.lib"] if path is not None else None
        named = entry.get("lib") if entry is not None else None
        if entry is None:
            passed = False
            lines.append(f"FAIL {corner}: no [[corner]] in {config.name}")
        elif named != wanted:
            passed = False
            state = "written" if path is not None else "left out"
            lines.append(f"FAIL {corner}: {state}, but {config.name} gives lib = {named}")
        else:
            lines.append(f"pass {corner}: {'lib ' + wanted[0] if wanted else 'no lib, left out'}")
    return Verdict("sign-off corners", passed, lines)


def judge_misses(excluded: pd.DataFrame, judged: pd.DataFrame, corners: list, bound_pct: float,
                 bound_ps: float) -> Verdict:
    """excluded.csv names exactly the arc edges whose judged figures missed, and each corner row its worst."""
    lines, passed = [], True
    for corner in corners:
        rows = judged[judged.corner == corner]
        if rows.empty:
            passed = False
            lines.append(f"FAIL {corner}: no judged figure in heldout_errors.csv")
            continue
        faults = []
        measured_ps = rows.worst_ps * 100 / np.maximum(rows.worst_pct, 1e-12)
        ratio = rows.worst_ps / np.maximum(bound_pct / 100 * measured_ps, bound_ps)
        if not np.allclose(ratio, rows.ratio, rtol=1e-2, atol=1e-3):
            faults.append("a ratio in heldout_errors.csv does not follow from its error")
        missed = rows[rows.ratio > 1.0]
        want = set(missed.cell + "/" + missed.arc + "/" + missed.edge)
        out = excluded[excluded.corner == corner]
        edges = out[out.scope == "edge"]
        have = set(edges.cell + "/" + edges.arc + "/" + edges.edge)
        whole = out[out.scope == "corner"]
        faults += [f"{key} missed but not in excluded.csv" for key in sorted(want - have)]
        faults += [f"{key} in excluded.csv but every figure passed" for key in sorted(have - want)]
        if bool(want) != (len(whole) == 1):
            faults.append(f"{len(want)} arc edges missed but {len(whole)} corner rows")
        elif want:
            worst = float(missed.loc[missed.ratio.idxmax(), "worst_pct"])
            if abs(float(whole.worst_pct.iloc[0]) - worst) > 0.01:
                faults.append(f"corner row gives {whole.worst_pct.iloc[0]} %, the worst miss is {worst:.2f} %")
        passed &= not faults
        lines += [f"FAIL {corner}: {fault}" for fault in faults]
        if not faults:
            lines.append(f"pass {corner}: {len(want)} arc edges missed, as excluded.csv says")
    return Verdict("misses", passed, lines)


def judge_gate_distance(gate: pd.DataFrame, training: pd.DataFrame, taus: dict, flow, distance: float) -> Verdict:
    near = too_close(gate, training, taus, flow, distance)
    lines = [f"FAIL {row['condition']} {row['process']} {row['edge_key']} {row['gate']} point {row['index']}: "
             f"{row['distance']:.2g} from a training point, least {distance:g}" for row in near.to_dict("records")]
    groups = gate.groupby(["condition", "process", "edge_key"]).size()
    trained = set(zip(training.condition, training.process, training.edge_key))
    untrained = [key for key in groups.index if key not in trained]
    if near.empty:
        lines.append(f"pass {len(gate)} gate points in {len(groups)} groups, none within {distance:g} of a "
                     f"training point")
    if untrained:
        lines.append(f"note: {len(untrained)} groups have no training at their process point: "
                     + ", ".join(sorted({f"{condition} {process}" for condition, process, _ in untrained})))
    return Verdict("gate points unseen", near.empty, lines)


def region(ic: float) -> str:
    if not ic > 0:
        raise CheckError(f"inversion coefficient {ic} is not positive")
    if ic < 0.1:
        return "weak"
    return "moderate" if ic <= 10.0 else "strong"


def label_regions(table: pd.DataFrame, flow, edges) -> pd.DataFrame:
    from egret.cells.edges import geometry_name
    from egret.model.features import device_table

    devices = device_table(flow.build)
    by_key = {edge.key: edge for edge in edges}
    for edge in edges:
        # an unconditional arc takes the region of its states' output stage, which they share
        by_key.setdefault(f"{edge.cell}/{edge.pin}@*/{edge.edge}", edge)
    corners = {corner.name: corner for corner in flow.corners}
    coefficients = []
    for row in table.itertuples(index=False):
        corner = corners[row.corner]
        edge = by_key[row.edge]
        coefficients.append(devices.get(corner.condition.name, corner.process, geometry_name(edge.on_device)).ic_on)
    table = table.copy()
    table["ic"] = coefficients
    table["region"] = [region(value) for value in coefficients]
    return table


def bound_ratios(table, measured, bound_pct: float, bound_ps: float) -> np.ndarray:
    """Each error over its bound, bound_pct of the measured value or bound_ps, whichever is larger."""
    table, measured = np.asarray(table, dtype=float), np.asarray(measured, dtype=float)
    return np.abs(table - measured) / np.maximum(bound_pct / 100 * np.abs(measured), bound_ps * 1e-12)


def worst_error(table: np.ndarray, measured: np.ndarray, bound_pct: float, bound_ps: float) -> tuple[int, float]:
    table, measured = np.asarray(table, dtype=float), np.asarray(measured, dtype=float)
    if table.shape != measured.shape or table.size == 0:
        raise CheckError("table and measured values differ in shape or are empty")
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(measured))):
        raise CheckError("a table or measured value is not finite")
    ratios = bound_ratios(table, measured, bound_pct, bound_ps)
    worst = int(np.argmax(ratios))
    return worst, float(ratios[worst])


# ALL CHECKS

def write_verdicts(verdicts: list[Verdict], target: Path, step: str) -> Path:
    """Writes and prints the verdicts, and raises when any failed."""
    text = []
    for verdict in verdicts:
        text.append(f"{'PASS' if verdict.passed else 'FAIL'} {verdict.name}")
        text += [f"    {line}" for line in verdict.lines]
    summary = "\n".join(text) + "\n"
    target.write_text(summary)
    print(summary, end="")
    failed = [verdict.name for verdict in verdicts if not verdict.passed]
    if failed:
        raise CheckError(f"{step} failed: {', '.join(failed)}")
    return target


def run_check(flow, arcs_only: bool = False) -> Path:
    """Every verdict of the build, or with arcs_only the gate points and the tie of excluded parts to
    pending rows alone, which is what a fault must reach without the EKV playback."""
    from egret.cells.gate import planned_counts
    from egret.cells.speeds import load_speeds
    from egret.cells.train import edges_of, planned_gate
    from egret.devices.playback import judge_playback
    from egret.model.build import load_training
    from egret.report.mapping import judge_mapping

    reports = flow.build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    verdicts = []

    if not arcs_only:
        playback = flow.section("playback")
        ok, lines = judge_playback(reports / "playback.csv", float(playback["bound_pct"]),
                                   float(playback["ic_min"]), float(playback["ic_max"]))
        verdicts.append(Verdict("EKV playback", ok, lines))

    check = flow.section("check")
    heldout_path = flow.build / "cells" / "heldout.csv"
    excluded_path = flow.build / "lib" / "excluded.csv"
    for path in (heldout_path, excluded_path):
        if not path.exists():
            raise CheckError(f"{path}: missing")
    heldout = pd.read_csv(heldout_path)
    excluded = pd.read_csv(excluded_path, dtype=str).fillna("")
    libraries = {}
    for corner in flow.corners:
        path = flow.build / "lib" / f"egret_sg13g2_{corner.name}.lib"
        libraries[corner.name] = path if path.exists() else None
    edges = edges_of(flow)
    speeds = load_speeds(flow.build / "cells" / "speeds.csv")
    planned = planned_counts(planned_gate(flow, edges, speeds))
    verdict, table = judge_unseen(libraries, heldout, edges, flow.corners, excluded, planned,
                                  float(check["unseen_pct"]), float(check["unseen_ps"]))
    verdicts.append(verdict)
    if not table.empty:
        table = label_regions(table, flow, edges)
    table.to_csv(reports / "unseen.csv", index=False, float_format="%.4g")

    training = load_training(flow.build / "cells" / "train.csv")
    heldout["edge_key"] = heldout.cell + "/" + heldout.arc + "/" + heldout.edge
    verdicts.append(judge_gate_distance(heldout, training, speeds, flow, float(check["gate_distance"])))

    judged_path = flow.build / "lib" / "heldout_errors.csv"
    if not judged_path.exists():
        raise CheckError(f"{judged_path}: missing, run 'make liberty'")
    verdicts.append(judge_misses(excluded, pd.read_csv(judged_path), [corner.name for corner in flow.corners],
                                 float(check["unseen_pct"]), float(check["unseen_ps"])))

    if not arcs_only:
        verdicts.append(judge_signoff_corners(flow.signoff_config, libraries, flow.settings["build"]))
        synth = flow.root / "synth"
        verdicts.append(judge_mapping(libraries, synth / "small_design.v", synth / "map.abc", reports / "mapping",
                                      flow.kit.shipped_lib(flow.section("liberty")["header_corner"])))

    if not arcs_only:
        from egret.report.sigma import run_sigma_checks
        verdicts += run_sigma_checks(flow, libraries, reports, excluded)

    config_name = flow.signoff_config.stem
    verdicts.append(judge_exclusions(excluded_path, flow.root / "signoff" / "pending", flow.profile, config_name))

    if arcs_only:
        return write_verdicts(verdicts, reports / "check_arcs.txt", "egret check-arcs")
    return write_verdicts(verdicts, reports / "check.txt", "egret check")
