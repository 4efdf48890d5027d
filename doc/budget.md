# Budget

CI must end within 60 minutes on two cores. The plan budgets the full CI profile at 100 core-minutes. The CI profile now holds all six cells, the 42 conditional arc edges and the three timed paths, but not yet the Monte Carlo stages.

## Measured run

`make bench` on a fresh clone of commit ae7683a, 2026-12-20, pinned to two cores with `taskset -c 6,7` (so two parallel jobs), empty `HOME`. A clean-clone `.ci/run` of the same commit ran at the same time on two other cores (`taskset -c 0,1`), and nothing else ran on the machine. `make bench` removes `build/runs`, builds the CI sample with `make library` and prints the ledger in `build/bench/ledger.csv`. ngspice runs are counted by their wall time, each on one core, and Gaussian-process fits by their process CPU time.

| stage | kind | runs | core-seconds | core-minutes |
| --- | --- | --- | --- | --- |
| device sweeps | ngspice | 58 | 14.5 | 0.24 |
| EKV playback | ngspice | 58 | 15.1 | 0.25 |
| corner speeds | ngspice | 60 | 122.4 | 2.04 |
| training runs | ngspice | 818 | 2023.0 | 33.72 |
| active learning | fit | 252 | 245.9 | 4.10 |
| regression | fit | 84 | 546.1 | 9.10 |
| unseen points | ngspice | 40 | 226.9 | 3.78 |
| pin capacitance and leakage | ngspice | 6 | 9.9 | 0.17 |
| total | | | 3203.7 | 53.40 |

The 818 training decks hold 12096 transients (42 arc edges, 2 conditions, 144 points). The unseen-point decks hold the 8 random points, 4 range corners and review points of every arc edge at the three corners. Pin capacitance and leakage are run only at the one corner written. The whole `make bench` took 28.7 minutes of wall time, and its library was byte for byte equal to that of an eight-core build of the same commit.

## Against the plan

| stage | plan, full CI profile | measured |
| --- | --- | --- |
| device sweeps, playback and τ | 3 | 2.5 |
| training runs | 33 | 33.7 |
| unseen points | 4 | 3.8 |
| regression, with active learning | 18 | 13.2 |
| Liberty, leakage, capacitance, paths and Yosys | 3 | 0.9 (ngspice, 0.2 for pin capacitance and leakage and 0.65 for the paths of commit 171515d, plus 17 s of table refinement and 3 s of `egret check` wall time) |
| sign-off and the fault | 3 and 7 | about 8 (sign-off's fault item took 216 s of wall time on two cores, its other checks 22 s) |

The training runs are 0.7 core-minutes over their line and the fits 4.8 under, so the two lines together (46.9 against 51) are within the plan after rebalancing, and no count was cut. The fits came to 9.4 core-seconds per arc edge and condition, against 15.3 in the two-cell benchmark (commit 82ca1c6). We have not measured what made them cheaper. The Monte Carlo lines (16 and 7) are not built yet.

## Timed paths

`make bench` on a fresh clone of commit 171515d, 2026-12-20, with four parallel jobs pinned to four cores (`taskset -c 4-7`) and an empty `HOME`. For part of the run a clean-clone `.ci/run` and a sign-off run used the other four cores.

| stage | kind | runs | core-seconds | core-minutes |
| --- | --- | --- | --- | --- |
| paths | ngspice | 3 | 38.6 | 0.64 |
| paths | OpenSTA | 6 | 0.6 | 0.01 |

The three path decks (both launches, 4000 steps a transient) took 9.2 s (p5), 11.0 s (p6) and 18.4 s (p8) at typ_1p20V_25C, the one corner written. Each path is timed twice in OpenSTA, from the SPEF and again from the SDF it wrote. `egret paths` took 23.4 s of wall time. The other stages of this run came to 58.6 core-minutes against 53.4 in the two-core run of ae7683a above, although only the Liberty writer changed between them (each conditional arc gains an `sdf_cond`), so we put the difference down to the load on the machine (the unseen points took 5.96 core-minutes here and 3.78 there). Its library was byte for byte the committed sample, and its `excluded.csv` and path delays were those of our eight-core development build.

## Whole CI run

The clean-clone `.ci/run` of commit ae7683a with an empty `HOME`, pinned to two cores, took 32.8 minutes of wall time: installing the Python environment, 420 unit tests in 24 s, the CI sample (training runs 19.0 minutes, fits 4.6, unseen points 2.0), `egret check` and `signoff run signoff/egret_ci.toml`, which ended SIGNOFF OPEN. That is about 66 core-minutes. With the 23 core-minutes of Monte Carlo still to come and the paths' 0.65, the projection is about 90 core-minutes, within the plan's 100.
