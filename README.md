# egret-path

egret-path writes Liberty timing models for IHP sg13g2 standard cells at supplies below 1 V, where the transistors of a switching gate sit in weak and moderate inversion. Every table comes from our own ngspice runs on the kit's PSP models and the layouts extracted by `signoff extract`. We fit the charge-based EKV quantities (IS, n, VT0, IC and gm/ID) to the kit's NMOS and PMOS, use them as features of a Gaussian-process regression trained on sampled transistor-level runs, and let the regression fill delay, slew and energy tables at each corner. A corner is written whole or not at all. When any arc edge misses its bound at an unseen point, the corner's library is not written, and `signoff/pending` lists the corner and every arc edge that missed, each with its measured error.

## Set-up

Two commands build and check everything from a fresh clone:

```
make library     # the CI sample: sg13g2_inv_8 and sg13g2_nand3_1 at three corners, each written whole or left out
make test        # unit tests, the library, the project's own checks, then sign-off
```

Both create the Python environment in `.venv` on first use. The machine must provide these tools on `PATH`:

| tool | used for |
| --- | --- |
| `ngspice` (ngspice-45, with the kit's OSDI models) | every simulation |
| `sta` (OpenSTA 3.1) | reading the written Liberty in tests |
| `yosys` | reading the written Liberty in tests |
| `iverilog`, `vvp` | simulating the kit's Verilog models against our DC truth tables |
| `signoff` | the project's sign-off |

`PDK_ROOT` must hold `ihp-sg13g2` (default `/opt/pdk`). `.ci/run` checks the tools, installs the Debian packages it can (make, iverilog, python3-venv) and runs `make test` with an empty `HOME`. All Python packages named in `pyproject.toml` (numpy, scipy, pandas, scikit-learn with joblib and threadpoolctl, matplotlib, liberty-parser, tqdm, pytest) are installed from PyPI under their own names, each pinned to an exact version because the fitted tables move with scipy and scikit-learn.

## Sign-off

`signoff` is a tool the project needs and does not own. `make test` ends with `signoff run signoff/egret_ci.toml` on what it has just built and prints `signoff/pending` first. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list, and `SIGNOFF FAIL` fails CI. The limits files `signoff/egret_ci.limits.toml` and `signoff/egret.limits.toml` are locked copies and are never edited.

## Flow

Each step is a make target that reads the files of the step before. Results are cached by a hash of the deck text, the ngspice version and the kit's model files, so a repeated target reruns nothing that has not changed.

| target | writes under `build/` |
| --- | --- |
| `extract` | `extracted/CELL.spice` (Magic, C-only, by `signoff extract`) |
| `sweeps` | `devices/sweeps.csv` |
| `fit` | `devices/ekv.csv`, `reports/playback.csv` |
| `arcs` | `cells/arcs.json` |
| `speeds` | `cells/speeds.csv` |
| `train-runs` | `cells/points.csv`, `cells/train.csv`, `cells/warm.json`, `cells/failed.csv` |
| `heldout-runs` | `cells/heldout.csv` (random points, range corners and `tests/cases/review_points.csv`) |
| `models` | `models/CONDITION/*.json` |
| `liberty` | `lib/egret_sg13g2_CORNER.lib` for each corner written, `lib/excluded.csv`, `lib/heldout_errors.csv` |
| `check` | `reports/check.txt`, `reports/unseen.csv` |
| `cause` | `reports/cause_CONDITION.csv` (`make cause CONDITION=0p40V_m40C`) |
| `bench` | `bench/ledger.csv`, and prints runs and core-seconds per stage |

`PROFILE=ci` (the default) builds the CI sample of the locked `egret_ci` limits. Seeds and counts are in `flow.toml`. `EGRET_JOBS` sets the number of parallel ngspice runs and fits (default: the cores this process may use), and each ngspice run uses one thread.

The method and its measured figures are in `doc/method.md`, the run costs in `doc/budget.md` and the design review with the tests that cover it in `doc/design_review.rst`.
