import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from egret import bench
from egret.paths.design import PathError

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "time_path.tcl"
POINT = re.compile(r"^POINT launch=(rise|fall) (pin|port)=(\S+) arrival=(\S+)(.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
PIN_FIELDS = ("rise_arrival", "fall_arrival", "rise_slew", "fall_slew")
NOISE = re.compile(r"\b(Warning|Error)\b", re.IGNORECASE)
DISABLED = re.compile(r"^DISABLED (\d+)$", re.MULTILINE)


@dataclass
class Point:
    launch: str
    name: str
    port: bool
    arrival: float                       # ns
    rise_arrival: float = float("nan")
    fall_arrival: float = float("nan")
    rise_slew: float = float("nan")
    fall_slew: float = float("nan")

    def slew(self, edge: str) -> float:
        """Slew at this pin for edge, which must be the edge whose arrival the path took."""
        arrival = self.rise_arrival if edge == "rise" else self.fall_arrival
        if arrival != self.arrival:
            raise PathError(f"OpenSTA point {self.name} ({self.launch} launch): arrival {self.arrival} is not "
                            f"the pin's {edge} arrival {arrival}")
        return self.rise_slew if edge == "rise" else self.fall_slew


@dataclass
class StaRun:
    points: list[Point]
    log: str
    disabled: int = 0                    # arcs turned off by sta/case_analysis.tcl

    def launch(self, edge: str) -> list[Point]:
        return [point for point in self.points if point.launch == edge]

    def pin(self, edge: str, name: str) -> Point:
        found = [point for point in self.launch(edge) if point.name == name]
        if len(found) != 1:
            raise PathError(f"OpenSTA reported {name} {len(found)} times on the {edge} launch")
        return found[0]


def number(text: str, line: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise PathError(f"OpenSTA value {text!r} is no number: {line!r}") from None


def parse_points(text: str) -> list[Point]:
    points = []
    for line in text.splitlines():
        if not line.strip().startswith("POINT"):
            continue
        found = POINT.match(line.strip())
        if not found:
            raise PathError(f"unparsed OpenSTA line: {line!r}")
        launch, kind, name, arrival, rest = found.groups()
        point = Point(launch, name, kind == "port", number(arrival, line))
        tokens = rest.split()
        fields = dict(FIELD.fullmatch(token).groups() for token in tokens if FIELD.fullmatch(token))
        if len(fields) != len(tokens):
            raise PathError(f"unparsed words in OpenSTA line: {line!r}")
        if kind == "pin":
            if sorted(fields) != sorted(PIN_FIELDS):
                raise PathError(f"OpenSTA pin line without {', '.join(PIN_FIELDS)}: {line!r}")
            for field, value in fields.items():
                setattr(point, field, number(value, line))
        elif fields:
            raise PathError(f"OpenSTA port line with pin fields: {line!r}")
        points.append(point)
    return points


def tcl_value(value) -> str:
    return "{" + str(value) + "}"


def run_sta(folder: Path, settings: dict, name: str = "time_path", build: Path | None = None) -> StaRun:
    """Runs sta/time_path.tcl with the variables in settings; any warning, error or missing report fails."""
    if shutil.which("sta") is None:
        raise PathError("OpenSTA (sta) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / f"{name}.tcl"
    lines = [f"set {key} {tcl_value(value)}" for key, value in settings.items()]
    wrapper.write_text("\n".join(lines + [f"source {SCRIPT}", ""]))
    start = time.perf_counter()
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(wrapper)], capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, cwd=folder)
    if build is not None:
        bench.record(build, "paths", "sta", [(f"{folder.name}/{name}", time.perf_counter() - start, False)])
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise PathError(f"{wrapper}: sta exit {result.returncode}: {log.strip()[-400:]}")
    noisy = [line for line in log.splitlines() if NOISE.search(line)]
    if noisy:
        raise PathError(f"{wrapper}: OpenSTA printed {len(noisy)} warnings or errors, first: {noisy[0]}")
    if f"TIMED {settings['top']}" not in log:
        raise PathError(f"{wrapper}: OpenSTA did not finish the script")
    disabled = DISABLED.findall(log)
    if len(disabled) != 1:
        raise PathError(f"{wrapper}: {len(disabled)} lines of arcs disabled under case analysis, not one")
    points = parse_points(log)
    for launch in ("rise", "fall"):
        if not any(point.launch == launch for point in points):
            raise PathError(f"{wrapper}: no {launch} launch reported")
    return StaRun(points, log, int(disabled[0]))
