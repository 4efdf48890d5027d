import argparse
import sys
import time

from egret.config import load_flow
from egret.paths.design import PathError
from egret.report.check import CheckError


def step_sweeps(flow, args):
    from egret.devices.sweep import run_sweeps
    return run_sweeps(flow)


def one_condition(flow, args) -> str | None:
    names = [condition.name for condition in flow.conditions]
    if args.condition is not None and args.condition not in names:
        raise SystemExit(f"egret: condition {args.condition} is not in profile {flow.profile} ({', '.join(names)})")
    return args.condition


def step_fit(flow, args):
    from egret.devices.sweep import fit_all
    from egret.devices.playback import run_playback
    only = one_condition(flow, args)
    fit_all(flow, only)
    return run_playback(flow, only)


def step_speeds(flow, args):
    from egret.cells.speeds import run_speeds
    return run_speeds(flow)


def step_arcs(flow, args):
    from egret.cells.arcs import write_arcs
    reference = flow.corner(flow.settings["arcs_corner"]) if "arcs_corner" in flow.settings else None
    vdd, temp = (reference.vdd, reference.temp) if reference else (1.2, 25.0)
    write_arcs(flow.cells, flow.build / "extracted", vdd, temp, flow.kit, flow.build, flow.jobs)
    return flow.build / "cells" / "arcs.json"


def step_train(flow, args):
    from egret.cells.train import run_training
    return run_training(flow)


def step_heldout(flow, args):
    from egret.cells.train import run_heldout
    return run_heldout(flow)


def step_montecarlo(flow, args):
    from egret.cells.montecarlo import run_montecarlo
    return run_montecarlo(flow)


def step_models(flow, args):
    from egret.model.build import build_models
    return build_models(flow, one_condition(flow, args))


def step_liberty(flow, args):
    from egret.liberty.build import build_liberty
    return build_liberty(flow)


def step_check(flow, args):
    from egret.report.check import run_check
    return run_check(flow)


def step_check_arcs(flow, args):
    from egret.report.check import run_check
    return run_check(flow, arcs_only=True)


def step_paths(flow, args):
    from egret.paths.judge import run_paths
    return run_paths(flow)


def step_kit_paths(flow, args):
    from egret.paths.kit import run_kit_paths
    return run_kit_paths(flow)


def step_cause(flow, args):
    from egret.report.cause import explain
    if not args.condition:
        raise SystemExit("egret cause needs --condition, for example 0p40V_m40C")
    return explain(flow, one_condition(flow, args))


def step_transfer(flow, args):
    from egret.report.transfer import run_transfer
    return run_transfer(flow)


def step_score(flow, args):
    from egret.report.transfer import run_score
    if args.seed is None:
        raise SystemExit("egret score needs --seed, other than the gate's")
    return run_score(flow, args.seed, args.points)


def step_study(flow, args):
    from egret.cells.study import VARIANTS, parse_variant, run_study
    extra, names = {}, []
    for text in args.variant or []:
        if "=" in text:
            variant = parse_variant(text)
            extra.update(variant)
            names += list(variant)
        elif text in VARIANTS:
            names.append(text)
        else:
            raise SystemExit(f"egret study-settings: unknown variant '{text}' ({', '.join(VARIANTS)})")
    return run_study(flow, names or None, extra)


def step_windows(flow, args):
    from egret.cells.study import window_cost
    if not args.guesses:
        raise SystemExit("egret study-windows needs --guesses, for example --guesses 2 3 4 6")
    return window_cost(flow, args.guesses)


def step_bench(flow, args):
    from egret.bench import summary
    print(summary(flow.build))
    return flow.build / "bench" / "ledger.csv"


STEPS = {
    "bench": step_bench,
    "cause": step_cause,
    "check": step_check,
    "check-arcs": step_check_arcs,
    "liberty": step_liberty,
    "models": step_models,
    "paths": step_paths,
    "kit-paths": step_kit_paths,
    "arcs": step_arcs,
    "train-runs": step_train,
    "heldout-runs": step_heldout,
    "mc-runs": step_montecarlo,
    "sweeps": step_sweeps,
    "fit": step_fit,
    "speeds": step_speeds,
    "transfer": step_transfer,
    "score": step_score,
    "study-settings": step_study,
    "study-windows": step_windows,
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="egret")
    parser.add_argument("step", choices=sorted(STEPS))
    parser.add_argument("--profile", default=None)
    parser.add_argument("--root", default=".")
    parser.add_argument("--condition", default=None)
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--points", type=int, default=8)
    parser.add_argument("--variant", action="append")
    parser.add_argument("--guesses", type=float, nargs="+")
    args = parser.parse_args(argv)
    flow = load_flow(args.root, args.profile)
    start = time.perf_counter()
    try:
        out = STEPS[args.step](flow, args)
    except (CheckError, PathError) as error:
        print(f"egret {args.step} ({flow.profile}): {error}", file=sys.stderr)
        return 1
    print(f"egret {args.step} ({flow.profile}): {out} in {time.perf_counter() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
