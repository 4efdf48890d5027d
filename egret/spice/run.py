import hashlib
import math
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from egret import bench
from egret.kit import Kit

FATAL = re.compile(
    r"(Error on line|fatal error|could not find|can't find|unknown subckt|Unknown model|"
    r"no such file|not found|Could not find|unable to find|syntax error|unsupported)",
    re.IGNORECASE,
)
# a failed measure or an aborted transient belongs to one point, and the point's completion line judges it
POINT_ERROR = re.compile(r"^(Error: measure|Error: &\w+: no such variable|meas \w+ .* failed|"
                         r"Error: .*simulation\(s\) aborted|doAnalyses:|Error: .*[Tt]imestep too small)")
RECORD = re.compile(r"^EGRET\s+(.*)$")


class SpiceError(RuntimeError):
    pass


@dataclass
class Run:
    key: str
    deck: str


@dataclass
class Result:
    key: str
    folder: Path
    lines: list[str]
    seconds: float
    cached: bool
    records: list[dict] = field(default_factory=list)


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    for line in out.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise SpiceError(f"ngspice --version printed no version: {out.stdout[:200]!r}")


@lru_cache(maxsize=4)
def models_digest(kit: Kit) -> str:
    digest = hashlib.sha256()
    for path in kit.model_files():
        kit.require(path)
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def deck_digest(deck: str, kit: Kit) -> str:
    digest = hashlib.sha256()
    for part in (deck, ngspice_version(), models_digest(kit)):
        digest.update(part.encode())
    return digest.hexdigest()


def parse_records(lines: list[str]) -> list[dict]:
    records = []
    for line in lines:
        match = RECORD.match(line.strip())
        if not match:
            continue
        record = {}
        for token in match.group(1).split():
            if "=" not in token:
                raise SpiceError(f"unparsed record token {token!r} in line {line.strip()!r}")
            name, value = token.split("=", 1)
            record[name] = to_float(value)
        records.append(record)
    return records


def to_float(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        return math.nan
    return value


def check_fatal(lines: list[str], folder: Path) -> None:
    for line in lines:
        text = line.strip()
        if POINT_ERROR.match(text):
            continue
        if FATAL.search(text) or text.startswith("Error"):
            raise SpiceError(f"{folder / 'deck.sp'}: ngspice error: {text}")


def run_one(run: Run, kit: Kit, base: Path) -> Result:
    folder = base / run.key
    folder.mkdir(parents=True, exist_ok=True)
    digest = deck_digest(run.deck, kit)
    log = folder / "run.log"
    stamp = folder / "digest"
    if stamp.exists() and log.exists() and stamp.read_text() == digest:
        lines = log.read_text().splitlines()
        return Result(run.key, folder, lines, 0.0, True, parse_records(lines))
    stamp.unlink(missing_ok=True)
    (folder / "deck.sp").write_text(run.deck)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    start = time.perf_counter()
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.env(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.perf_counter() - start
    text = proc.stdout + proc.stderr
    log.write_text(text)
    lines = text.splitlines()
    if proc.returncode != 0:
        tail = "\n".join(lines[-8:])
        raise SpiceError(f"{folder / 'deck.sp'}: ngspice exit {proc.returncode}\n{tail}")
    check_fatal(lines, folder)
    records = parse_records(lines)
    stamp.write_text(digest)
    return Result(run.key, folder, lines, seconds, False, records)


def run_many(runs: list[Run], kit: Kit, base: Path, jobs: int) -> list[Result]:
    keys = [run.key for run in runs]
    if len(set(keys)) != len(keys):
        raise SpiceError("two runs share a key")
    ngspice_version()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda run: run_one(run, kit, base), runs))
    if base.parent.name == "runs":
        bench.record(base.parent.parent, base.name, "ngspice",
                     [(result.key, result.seconds, result.cached) for result in results])
    return sorted(results, key=lambda result: result.key)
