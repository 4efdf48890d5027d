import tomllib
from pathlib import Path

from egret.cells.transient import read_solver

FLOW = tomllib.loads((Path(__file__).resolve().parents[1] / "flow.toml").read_text())
SOLVER = read_solver(FLOW["transient"])
STEPS = int(FLOW["train"]["steps_per_run"])
TIMING_SOLVER = read_solver(FLOW["transient"], "timing_settle_guesses")
COPIES_SOLVER = read_solver(FLOW["transient"], "copies_settle_guesses")
