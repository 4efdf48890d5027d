import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Condition:
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{volts}V_{temp}C"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def condition(self) -> Condition:
        return Condition(self.vdd, self.temp)


def read_corners(limits: Path) -> list[Corner]:
    path = Path(limits)
    if not path.exists():
        raise CornerError(f"{path}: limits file missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise CornerError(f"{path}: corner without {error}") from error
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has unknown process '{corner.process}'")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path}: no corner")
    return corners


def conditions(corners: list[Corner]) -> list[Condition]:
    return sorted({corner.condition for corner in corners})
