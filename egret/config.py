import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from egret.corners import Condition, Corner, conditions, read_corners
from egret.kit import Kit, open_kit


class ConfigError(ValueError):
    pass


@dataclass
class Flow:
    root: Path
    profile: str
    settings: dict
    corners: list[Corner]
    kit: Kit

    @property
    def build(self) -> Path:
        return self.root / self.settings["build"]

    @property
    def cells(self) -> list[str]:
        return list(self.settings["profile"][self.profile]["cells"])

    @property
    def conditions(self) -> list[Condition]:
        return conditions(self.corners)

    @property
    def signoff_config(self) -> Path:
        return self.root / self.settings["profile"][self.profile]["config"]

    def section(self, name: str) -> dict:
        if name not in self.settings:
            raise ConfigError(f"flow.toml has no [{name}] section")
        return self.settings[name]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"corner {name} is not in profile {self.profile}")

    @property
    def jobs(self) -> int:
        return int(os.environ.get("EGRET_JOBS") or len(os.sched_getaffinity(0)) or 1)


def load_flow(root: Path | str = ".", profile: str | None = None) -> Flow:
    root = Path(root).resolve()
    path = root / "flow.toml"
    if not path.exists():
        raise ConfigError(f"{path}: missing")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error
    profile = profile or os.environ.get("EGRET_PROFILE", "ci")
    if profile not in settings.get("profile", {}):
        raise ConfigError(f"{path}: no profile '{profile}'")
    corners = read_corners(root / settings["profile"][profile]["limits"])
    kit = open_kit(settings["kit"])
    return Flow(root, profile, settings, corners, kit)
