import csv
from pathlib import Path

from egret.cells.drive import EDGES, RAMP_DRIVE


def ramp_drives(frame) -> dict:
    """A straight ramp at every condition and process point of a frame of EKV fits."""
    return {(row["condition"], row["point"]): RAMP_DRIVE for row in frame.to_dict("records")}


def write_ramp_drives(build: Path, keys) -> Path:
    path = Path(build) / "cells" / "drives.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["condition", "point", "edge", "source", "slew", "levels", "times"])
        for condition, point in keys:
            for edge in EDGES:
                wave = RAMP_DRIVE.edge(edge).waves[0]
                writer.writerow([condition, point, edge, "ramp", "1", " ".join(map(str, wave.levels)),
                                 " ".join(map(str, wave.times))])
    return path
