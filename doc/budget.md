# Budget

CI must end within 60 minutes on two cores, on the AMD EPYC development host and on the slower Intel Xeon at 2.00 GHz alike. The plan budgets the full CI profile at 110 core-minutes, costed at the slower host's seconds. The CI profile holds all six cells, the 42 conditional arc edges and the three timed paths at three written corners, trained on 32 global Sobol points per condition and on 4 box corners and 48 Sobol points per arc edge at each corner, and the Monte Carlo: 50 samples of every arc edge at tt, 0.40 V, −40 °C and at tt, 1.20 V, 25 °C, and 200 held-out samples of the slowest arc edge of each cell at sf_0p40V_m40C.

## Measured run

`make bench` on a fresh clone of commit 075ad86, 2026-12-20, pinned to two cores with `taskset -c 4,5` (so two parallel jobs), empty `HOME`, on the development host, an AMD EPYC of family 25, model 1 (Zen 3, eight cores, one thread a core), whose OpenBLAS picks its Haswell kernels. A two-core clean-clone `.ci/run` of the same commit ran on two other cores at the same time. `make bench` removes `build/runs`, builds the CI sample with `make library` and prints the ledger in `build/bench/ledger.csv`. ngspice runs are counted by their wall time, each on one core, and Gaussian-process fits by their process CPU time.

| stage | kind | runs | core-seconds | core-minutes |
| --- | --- | --- | --- | --- |
| device sweeps | ngspice | 58 | 15.3 | 0.26 |
| EKV playback | ngspice | 58 | 13.3 | 0.22 |
| corner speeds | ngspice | 60 | 96.0 | 1.60 |
| global training runs | ngspice | 276 | 436.7 | 7.28 |
| corner runs | ngspice | 111 | 1131.2 | 18.85 |
| Monte Carlo | ngspice | 1800 | 1090.0 | 18.17 |
| Monte Carlo, nominal run of the held-out corner | ngspice | 6 | 6.5 | 0.11 |
| regression, corrections and sigma model | fit | 84 | 234.0 | 3.90 |
| unseen points | ngspice | 46 | 235.9 | 3.93 |
| pin capacitance and leakage | ngspice | 18 | 27.4 | 0.46 |
| paths | ngspice | 9 | 67.5 | 1.13 |
| paths | OpenSTA | 18 | 1.1 | 0.02 |
| total | | | 3354.9 | 55.91 |

The 1800 Monte Carlo decks are 600 training decks, one a cell and sample, holding 4200 transients, and 1200 held-out decks of one transient each. By the median, a training deck took 0.41 (nor2b_1, four arc edges) to 2.5 core-seconds (mux2_1 at 1.20 V, twelve arc edges), and a held-out deck 0.21 (nor2b_1) to 0.53 (inv_8). The held-out decks cost 36 % of the Monte Carlo. The corner runs took 18.85 core-minutes here against 15.00 in the bench of 7ec78cd and 20.21 in that of a94d258, for the same 6549 transients, so a bench on two cores beside another two-core run moves a stage by up to a fifth.

The regression takes one optimiser restart since commit 0e668d3. The bench of 7ec78cd, with two, measured 6.01 core-minutes of fits against 3.90 here, and its two-core CI run spent 352 s in sign-off's two fault entries against 288 s (`doc/method.md`, Regression).

## The slower host

An earlier issue measured the slower host's CI build at 1.64 times our core-seconds for ngspice and 2.0 times for fits, and we cost every line with those factors. We have no such host, so these figures are projections and not measurements.

| stage | plan (slower host) | this bench | projected on the slower host |
| --- | --- | --- | --- |
| device sweeps, playback and τ | 4 | 2.1 | 3.4 |
| global training runs | 25 | 7.3 | 11.9 |
| corner runs | 30 | 18.9 | 30.9 |
| unseen points | 7 | 3.9 | 6.4 |
| regression | 5 | 3.9 | 7.8 |
| Monte Carlo and held-out Monte Carlo | 25 | 18.3 | 30.0 |
| Liberty, leakage, capacitance, paths and Yosys | 3 | 1.6 of runs; the steps took 79 s on two cores in the CI run, at most 2.6 | 4.3 |
| sign-off and both fault entries | 10 | about 11 in the two-core CI run below (about 330 s on two cores, 288 s of it the fault entries) | about 21 |
| unit tests | 1 | 2.3 (68 s on two cores, 13 s of it the hand cross-check of the sigma) | 3.7 |

The stages project to about 120 core-minutes on the slower host against the plan's 110, which is an hour on two cores with nothing left for installing the environment. Five lines are over. The Monte Carlo takes 30.0 against 25: its 5400 transients cost 0.20 core-seconds each here with the deck loads, about 0.33 there, against the plan's 0.27. The corner runs take 30.9 against 30, the fits 7.8 against 5, sign-off with its two fault refits about 21 against 10, and the unit tests 3.7 against 1. The global training runs and unseen points are under their lines by 13 and 0.6, and the sweeps by 0.6, which the rebalance within the total already spends. One optimiser restart instead of two brought the fits and the fault refits down by about a third, and no count of the profile was cut. `signoff/pending` keeps the row `flow:budget:ci/lines`.

## Whole CI run

The clean-clone `.ci/run` of commit 075ad86 with an empty `HOME`, pinned to two cores of the development host (`taskset -c 2,3`) while the bench above used two others, took 36.6 minutes of wall time (2194 s). That is the Python environment, 659 unit tests in 68 s, the CI sample (training and corner runs 13.3 minutes, Monte Carlo 9.1, fits 2.0, unseen points 2.1, sweeps and τ 1.2, Liberty, `egret check`, `egret paths` and `egret transfer` 1.3) and `signoff run signoff/egret_ci.toml`, which ended SIGNOFF PASS after 288 s for its two fault entries. At the slower host's 1.64 for ngspice and 2.0 for fits, with the fault entries scaled as fits, the same run would take about 62 minutes there. With the training runs at the 654 s that the run of 7ec78cd measured beside its own bench (797 s here), it would take about 58. The hour is therefore at the edge of what these projections can tell apart, and only a run on the slower host can show it.
