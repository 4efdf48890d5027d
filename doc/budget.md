# Budget

CI must end within 60 minutes on two cores, on the AMD EPYC development host and on the slower Intel Xeon at 2.00 GHz alike. The plan budgets the full CI profile at 110 core-minutes, costed at the slower host's seconds. The CI profile now holds all six cells, the 42 conditional arc edges and the three timed paths, trained on a fixed Sobol plan of 64 points per condition, but not yet the per-corner runs or the Monte Carlo.

## Measured run

`make bench` on a fresh clone of commit 3149bc3, 2026-12-20, pinned to two cores with `taskset -c 0,1` (so two parallel jobs), empty `HOME`, on the development host, an AMD EPYC of family 25, model 1 (Zen 3, eight cores, one thread a core), whose OpenBLAS picks its Haswell kernels. A clean-clone `.ci/run` of the same sources ran on the other six cores for most of it. `make bench` removes `build/runs`, builds the CI sample with `make library` and prints the ledger in `build/bench/ledger.csv`. ngspice runs are counted by their wall time, each on one core, and Gaussian-process fits by their process CPU time.

| stage | kind | runs | core-seconds | core-minutes |
| --- | --- | --- | --- | --- |
| device sweeps | ngspice | 58 | 15.6 | 0.26 |
| EKV playback | ngspice | 58 | 14.9 | 0.25 |
| corner speeds | ngspice | 60 | 114.0 | 1.90 |
| training runs | ngspice | 324 | 909.9 | 15.17 |
| regression | fit | 84 | 722.3 | 12.04 |
| unseen points | ngspice | 40 | 238.5 | 3.98 |
| pin capacitance and leakage | ngspice | 6 | 7.6 | 0.13 |
| paths | ngspice | 3 | 22.2 | 0.37 |
| paths | OpenSTA | 6 | 0.4 | 0.01 |
| total | | | 2045.4 | 34.09 |

The 324 training decks hold 5376 transients (42 arc edges, 2 conditions, 64 points), 0.17 core-seconds each with the deck loads. Each of the 84 fits (an arc edge at a condition, three figures of three optimiser starts each) took 8.6 core-seconds. The library was byte for byte the committed sample.

## The slower host

The issue that moved the plan to the slower host measured its CI build (eight jobs on eight cores) at 55.4 core-minutes of training runs against 33.7 in our two-core bench of the same flow, and 26.6 core-minutes of fits against 13.2, so its ngspice runs cost 1.64 times ours and its fits 2.0 times. Scaled so, this bench is 36.2 core-minutes of ngspice and 24.1 of fits there, 60.3 in all, or about 30 minutes on two cores. We have no such host, so this figure is a projection and not a measurement.

## Against the plan

| stage | plan, full CI profile (slower host) | this bench | projected on the slower host |
| --- | --- | --- | --- |
| device sweeps, playback and τ | 4 | 2.4 | 4.0 |
| global training runs | 25 | 15.2 | 24.9 |
| corner runs | 30 | not built | |
| unseen points | 7 | 4.0 | 6.5 |
| regression | 5 | 12.0 | 24.1 |
| Monte Carlo | 25 | not built | |
| Liberty, leakage, capacitance, paths and Yosys | 3 | 0.5 (ngspice), plus table refinement and `egret check` | 0.8 |
| sign-off and both fault entries | 10 | see below | |
| unit tests | 1 | see below | |

On the slower host the stages built so far project to 60.3 core-minutes against their lines' 44, and all of the excess is in the fits (24.1 against 5). They cost more than the scikit-learn fits of the last budget (8.6 core-seconds an arc edge and condition on 64 points, against 9.4 on 144 points with warm-started delay and slew fits), because each figure now takes three cold starts and our own likelihood runs in NumPy without BLAS, at about 4 ms an evaluation on 64 points. The CI build as it stands fits in 60 minutes on two cores of either host. With the plan's per-corner runs (30) and Monte Carlo (25), sign-off and the unit tests (11) added unchanged, it would come to about 126 core-minutes on the slower host, past the 120 that two cores give in an hour. The fit line must therefore be brought back by its own means before those stages land, by fewer optimiser evaluations or by vectorising the likelihood's two triangular loops further, and only then are the lines rebalanced. The per-corner corrections of the plan fit two inputs each and cost little beside the global fits.

## Whole CI run

The clean-clone `.ci/run` of commit 006db28 with an empty `HOME`, pinned to two cores of the development host, took 26.2 minutes of wall time (1574 s) while other work used the remaining six cores: installing the Python environment, 548 unit tests in 50 s, the CI sample (training runs 8.7 minutes, fits 6.8, unseen points 2.3, Liberty, `egret check` and `egret paths` 0.6), and `signoff run signoff/egret_ci.toml`, which ended SIGNOFF OPEN after 243 s for its fault item. Its typ_1p20V_25C library was byte for byte the committed sample. At the slower host's 1.64 for ngspice and 2.0 for fits, with the sign-off's fault item scaled as fits, the same run would take about 47 minutes there.
