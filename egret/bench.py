import csv
import threading
from pathlib import Path

LOCK = threading.Lock()
COLUMNS = ["stage", "kind", "key", "seconds", "cached"]


def record(build: Path, stage: str, kind: str, rows: list[tuple[str, float, bool]]) -> None:
    path = Path(build) / "bench" / "ledger.csv"
    with LOCK:
        path.parent.mkdir(parents=True, exist_ok=True)
        new = not path.exists()
        with path.open("a", newline="") as handle:
            writer = csv.writer(handle)
            if new:
                writer.writerow(COLUMNS)
            for key, seconds, cached in rows:
                writer.writerow([stage, kind, key, f"{seconds:.4f}", int(cached)])


def summary(build: Path) -> str:
    path = Path(build) / "bench" / "ledger.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no ledger, run 'make bench'")
    stages: dict[tuple[str, str], list[float]] = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            entry = stages.setdefault((row["stage"], row["kind"]), [0, 0, 0.0])
            if row["cached"] == "1":
                entry[1] += 1
            else:
                entry[0] += 1
                entry[2] += float(row["seconds"])
    lines = [f"{'stage':<14} {'kind':<8} {'runs':>6} {'cached':>7} {'core-s':>9} {'core-min':>9}"]
    total = 0.0
    for (stage, kind), (runs, cached, seconds) in sorted(stages.items()):
        total += seconds
        lines.append(f"{stage:<14} {kind:<8} {runs:>6} {cached:>7} {seconds:>9.1f} {seconds / 60:>9.2f}")
    lines.append(f"{'total':<14} {'':<8} {'':>6} {'':>7} {total:>9.1f} {total / 60:>9.2f}")
    return "\n".join(lines)
