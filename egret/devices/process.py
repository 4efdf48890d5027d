from dataclasses import dataclass

from egret.corners import PROCESSES


@dataclass(frozen=True, order=True)
class ProcessPoint:
    name: str
    section: str
    seed: int | None = None

    @property
    def is_corner(self) -> bool:
        return self.seed is None

    @property
    def mismatch(self) -> bool:
        return self.section.endswith("_mismatch")

    def model_lines(self) -> str:
        lines = []
        if self.seed is not None:
            lines.append(f".options seed={self.seed}")
        lines.append(f".lib cornerMOSlv.lib {self.section}")
        return "\n".join(lines)


def corner_point(process: str) -> ProcessPoint:
    if process not in PROCESSES:
        raise ValueError(f"unknown process '{process}'")
    return ProcessPoint(process, f"mos_{process}")


def stat_points(settings: dict) -> list[ProcessPoint]:
    base = int(settings["stat_seed_base"])
    section = settings["stat_section"]
    return [ProcessPoint(f"stat{index:02d}", section, base + index)
            for index in range(int(settings["stat_samples"]))]


def all_points(settings: dict) -> list[ProcessPoint]:
    return [corner_point(process) for process in PROCESSES] + stat_points(settings)


def training_points(settings: dict) -> list[ProcessPoint]:
    return [corner_point(process) for process in settings["training_corners"]] + stat_points(settings)


def point_by_name(settings: dict, name: str) -> ProcessPoint:
    for point in all_points(settings):
        if point.name == name:
            return point
    raise ValueError(f"unknown process point '{name}'")
