# Budget

CI must end within 60 minutes on two cores, on the AMD EPYC development host and on the slower Intel Xeon at 2.00 GHz alike. The plan budgets the full CI profile at 110 core-minutes, costed at the slower host's seconds. The CI profile now holds all six cells, the 42 conditional arc edges and the three timed paths at three written corners, trained on 32 global Sobol points per condition and on 4 box corners and 48 Sobol points per arc edge at each corner. The Monte Carlo is not built yet.

## Measured run

`make bench` on a fresh clone of commit a94d258, 2026-12-20, pinned to two cores with `taskset -c 0,1` (so two parallel jobs), empty `HOME`, on the development host, an AMD EPYC of family 25, model 1 (Zen 3, eight cores, one thread a core), whose OpenBLAS picks its Haswell kernels. A two-core clean-clone `.ci/run` of the same commit ran on two other cores at the same time. `make bench` removes `build/runs`, builds the CI sample with `make library` and prints the ledger in `build/bench/ledger.csv`. ngspice runs are counted by their wall time, each on one core, and Gaussian-process fits by their process CPU time.

| stage | kind | runs | core-seconds | core-minutes |
| --- | --- | --- | --- | --- |
| device sweeps | ngspice | 58 | 15.1 | 0.25 |
| EKV playback | ngspice | 58 | 12.7 | 0.21 |
| corner speeds | ngspice | 60 | 97.0 | 1.62 |
| global training runs | ngspice | 276 | 513.2 | 8.55 |
| corner runs | ngspice | 111 | 1212.4 | 20.21 |
| regression and corrections | fit | 84 | 486.0 | 8.10 |
| unseen points | ngspice | 46 | 221.4 | 3.69 |
| pin capacitance and leakage | ngspice | 18 | 27.7 | 0.46 |
| paths | ngspice | 9 | 94.7 | 1.58 |
| paths | OpenSTA | 18 | 1.5 | 0.03 |
| total | | | 2681.6 | 44.69 |

The 276 global decks hold 2688 transients (42 arc edges, 2 conditions, 32 points) at 0.19 core-seconds each with the deck loads, and the 111 corner decks 6549 (42 arc edges, 3 corners, 52 points less 3 kept away from gate points) at 0.185. A transient costs about 15 % more than before commit 8d7dadd, because the windows are now sized to the cell's own load and its edges take more steps. Each of the 84 fit tasks (an arc edge at a condition, three global figures and the corrections of the one or two corners at that condition) took 5.8 core-seconds, of which the 378 two-input corrections take about half.

## The slower host

An earlier issue measured the slower host's CI build at 1.64 times our core-seconds for ngspice and 2.0 times for fits, and we cost every line with those factors. We have no such host, so these figures are projections and not measurements.

| stage | plan (slower host) | this bench | projected on the slower host |
| --- | --- | --- | --- |
| device sweeps, playback and τ | 4 | 2.1 | 3.4 |
| global training runs | 25 | 8.6 | 14.0 |
| corner runs | 30 | 20.2 | 33.1 |
| unseen points | 7 | 3.7 | 6.1 |
| regression | 5 | 8.1 | 16.2 |
| Monte Carlo | 25 | not built | |
| Liberty, leakage, capacitance, paths and Yosys | 3 | 2.1, plus table refinement and `egret check` | 3.4 |
| sign-off and both fault entries | 10 | about 14 in the two-core CI run below (about 7 minutes on two cores, 375 s of it the fault entries) | about 28 |
| unit tests | 1 | 0.9 | 1.8 |

The flow's stages project to 76.2 core-minutes on the slower host against their lines' 74, with sign-off and the unit tests to about 105, before the Monte Carlo. Three lines are over. The corner runs take 33.1 against 30, because a transient now costs more. The fits take 16.2 against 5, the global ones on 32 points and 378 corrections. And sign-off's two fault entries each refit 0.40 V, −40 °C with its corrections, which with the rest of sign-off comes to about 28 core-minutes there against 10. Cutting the global points from 64 to 32 brought the global runs and fits back within the whole, as the plan asked, but adding the Monte Carlo's 25 core-minutes would take CI to about 130 on the slower host, past the 120 that two cores give in an hour. The fit line and the faults' refits must be brought back by their own means first (one refit shared by both fault entries, or corrections that share hyperparameters across the three figures), and `signoff/pending` keeps the row `flow:budget:ci/lines` until then.

## Whole CI run

The clean-clone `.ci/run` of commit a94d258 with an empty `HOME`, pinned to two cores of the development host (`taskset -c 2,3`) while the bench above used two others, took 32.1 minutes of wall time (1923 s). That is the Python environment, 566 unit tests in 55 s, the CI sample (training and corner runs 14.3 minutes, fits 4.0, unseen points 2.2, Liberty, `egret check`, `egret paths` and `egret transfer` 1.5) and `signoff run signoff/egret_ci.toml`, which ended SIGNOFF PASS after 375 s for its two fault entries. At the slower host's 1.64 for ngspice and 2.0 for fits, with the fault entries scaled as fits, the same run would take about 58 minutes there, inside the hour by about two minutes.
