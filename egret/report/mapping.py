import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from egret.kit import KitError, open_kit
from egret.report.check import Verdict

TOP = "small_design"
KIT = "ihp-sg13g2"
MODELS_CORNER = "typ_1p20V_25C"
CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z_]\w*)"?\s*\)', re.MULTILINE)
PROOF = re.compile(r"Of those cells (\d+) are proven and (\d+) are unproven")
UNPROVEN = re.compile(r"Unproven \$equiv \S+ \\(\S+)_gold ")
TROUBLE = re.compile(r"ERROR:|Error:|Assertion|Segmentation|Parsing failed")
REASON_LINES = 3


@dataclass
class Mapping:
    library: Path
    mapped: bool
    proved: bool
    cells: dict = field(default_factory=dict)
    log: Path | None = None
    reason: str = ""


def kit_models() -> Path:
    return open_kit(KIT).shipped_lib(MODELS_CORNER)


# YOSYS SCRIPT

def mapping_script(library: Path, design: Path, script: Path, models: Path, stat: Path, netlist: Path) -> str:
    # The cells are modelled from the kit's own Liberty, never from the library under test. A model read from
    # the same library agrees with whatever function that library gives, so a cell written with a wrong
    # function would map and prove. -ignore_miss_func is needed for the kit's clock gate, whose internal pin
    # has no function.
    return "\n".join([
        "# MAP",
        f'read_verilog "{design}"',
        f"synth -top {TOP}",
        # Yosys's own script for -liberty ends in &nf, which crashes on these six cells (ABC status B)
        f'abc -liberty "{library}" -script "{script}"',
        "opt_clean",
        f'stat -liberty "{library}"',
        f'tee -q -o "{stat}" stat -json -liberty "{library}"',
        f'write_verilog -noattr "{netlist}"',
        "",
        "# PROVE",
        f"rename {TOP} gate",
        f'read_verilog "{design}"',
        "proc",
        f"rename {TOP} gold",
        f'read_liberty -ignore_miss_func "{models}"',
        "flatten gate",
        "equiv_make gold gate equiv",
        "hierarchy -check -top equiv",
        "equiv_simple",
        "equiv_status -assert",
        "",
    ])


def trouble(text: str) -> list[str]:
    found = []
    for line in text.splitlines():
        line = line.strip()
        if TROUBLE.search(line) and line not in found:
            found.append(line)
    found.sort(key=lambda line: not line.startswith("ERROR:"))
    return found[:REASON_LINES]


def liberty_cells(library: Path) -> list[str]:
    try:
        text = library.read_text()
    except UnicodeDecodeError:
        raise ValueError("not a text file") from None
    names = CELL_GROUP.findall(text)
    if not names:
        raise ValueError("no cell group, not a Liberty library")
    return names


def stat_counts(stat: Path) -> dict:
    data = json.loads(stat.read_text())
    counts = data["modules"][f"\\{TOP}"]["num_cells_by_type"]
    if not isinstance(counts, dict) or not all(isinstance(value, int) for value in counts.values()):
        raise ValueError("num_cells_by_type is not a table of counts")
    return dict(counts)


# ONE LIBRARY

def map_library(library: Path, design: Path, script: Path, folder: Path, models: Path) -> Mapping:
    library, design, script, folder, models = map(Path, (library, design, script, folder, models))
    result = Mapping(library, False, False)

    # inputs
    yosys = shutil.which("yosys")
    if yosys is None:
        result.reason = f"{library}: yosys not found on PATH, nothing mapped"
        return result
    for role, path in (("design", design), ("ABC script", script), ("cell models", models)):
        if not path.is_file():
            result.reason = f"{library}: {role} {path} missing"
            return result
    if not library.is_file():
        result.reason = f"{library}: Liberty file missing"
        return result
    try:
        names = liberty_cells(library)
    except (OSError, ValueError) as error:
        result.reason = f"{library}: unreadable Liberty ({error})"
        return result

    # run
    folder.mkdir(parents=True, exist_ok=True)
    run_script = folder / "mapping.ys"
    result.log = folder / "mapping.log"
    stat = folder / "stat.json"
    netlist = folder / "mapped.v"
    for path in (stat, netlist):
        path.unlink(missing_ok=True)
    run_script.write_text(mapping_script(library.resolve(), design.resolve(), script.resolve(), models.resolve(),
                                         stat.resolve(), netlist.resolve()))
    # ABC's scratch files and Yosys's merged SCL cache go to a private TMPDIR. The cache is keyed by the
    # Liberty path and reused while it is no older than the file in whole seconds, so a library rewritten
    # in place could otherwise be mapped from a stale copy.
    with tempfile.TemporaryDirectory(prefix="egret-yosys-") as scratch:
        environment = dict(os.environ, TMPDIR=scratch)
        process = subprocess.run([yosys, "-q", "-l", str(result.log), "-s", str(run_script)], cwd=folder,
                                 env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log_text = result.log.read_text(errors="replace") if result.log.exists() else ""
    cause = trouble(log_text + "\n" + process.stdout + "\n" + process.stderr)
    if process.returncode < 0:
        cause.insert(0, f"yosys crashed with signal {-process.returncode}")
    cause_text = "; ".join(cause) or f"yosys exit status {process.returncode}"

    # mapping
    if not stat.exists():
        result.reason = f"{library}: mapping failed: {cause_text} (log {result.log})"
        return result
    try:
        result.cells = stat_counts(stat)
    except (ValueError, KeyError, TypeError) as error:
        result.reason = f"{library}: stat in {stat} could not be parsed ({error!r})"
        return result
    foreign = sorted(name for name in result.cells if name not in names)
    if foreign:
        result.reason = (f"{library}: netlist holds cells outside the library: {', '.join(foreign)} "
                         f"(log {result.log})")
        return result
    if sum(result.cells.values()) == 0:
        result.reason = f"{library}: stat counts no cell in {TOP} (log {result.log})"
        return result
    result.mapped = True

    # proof
    summary = PROOF.search(log_text)
    unproven = UNPROVEN.findall(log_text)
    if unproven:
        result.reason = f"{library}: outputs {', '.join(unproven)} not proven equal to {TOP} (log {result.log})"
    elif process.returncode != 0:
        result.reason = f"{library}: proof failed: {cause_text} (log {result.log})"
    elif summary is None:
        result.reason = f"{library}: proof did not complete, no equiv_status summary (log {result.log})"
    elif int(summary.group(1)) == 0 or int(summary.group(2)) != 0:
        result.reason = (f"{library}: {summary.group(1)} outputs proven and {summary.group(2)} unproven "
                         f"(log {result.log})")
    else:
        result.proved = True
    return result


# EVERY WRITTEN LIBRARY

def judge_mapping(libraries: dict[str, Path | None], design: Path, script: Path, folder: Path,
                  models: Path | None = None) -> Verdict:
    lines, passed = [], True
    written = [corner for corner, path in libraries.items() if path is not None]
    if written and models is None:
        try:
            models = kit_models()
        except KitError as error:
            return Verdict("yosys mapping", False, [f"FAIL cell models for the proof: {error}"])

    for corner, path in libraries.items():
        if path is None:
            lines.append(f"not written {corner}: left out, nothing to map")
            continue
        result = map_library(Path(path), design, script, Path(folder) / corner, models)
        if result.mapped and result.proved:
            counts = ", ".join(f"{name} {count}" for name, count in sorted(result.cells.items()))
            lines.append(f"pass {corner}: {sum(result.cells.values())} cells ({counts}), proved equal to {TOP}")
        else:
            passed = False
            lines.append(f"FAIL {corner}: {result.reason}")

    if not written:
        lines.append("no library written, so none was mapped")
    return Verdict("yosys mapping", passed, lines)
