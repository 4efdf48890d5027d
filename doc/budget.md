# Budget

CI must end within 60 minutes on two cores. The plan budgets the full CI profile (six cells, 42 conditional arc edges) at 100 core-minutes. The CI profile built so far holds two cells and 8 arc edges, so its lines are compared below with the plan's lines scaled by 8/42 where they scale with the arc edges.

## Measured run

`make bench` on a fresh clone of commit 13f13d1, 2026-12-20, pinned to two cores with `taskset -c 6,7` (so two parallel jobs), empty `HOME`. It removes `build/runs`, builds the CI sample with `make library` and prints the ledger in `build/bench/ledger.csv`. ngspice runs are counted by their wall time, each on one core, and Gaussian-process fits by their process CPU time.

| stage | kind | runs | core-seconds | core-minutes |
| --- | --- | --- | --- | --- |
| device sweeps | ngspice | 58 | 10.9 | 0.18 |
| EKV playback | ngspice | 58 | 9.5 | 0.16 |
| corner speeds | ngspice | 60 | 90.8 | 1.51 |
| training runs | ngspice | 246 | 338.0 | 5.63 |
| active learning | fit | 48 | 268.7 | 4.48 |
| regression | fit | 16 | 205.6 | 3.43 |
| held-out runs | ngspice | 6 | 20.0 | 0.33 |
| pin capacitance and leakage | ngspice | 6 | 5.6 | 0.09 |
| total | | | 949.2 | 15.82 |

The 246 training decks hold 2304 transients (8 arc edges, 2 conditions, 144 points). Two of the 60 corner-speed decks are reruns with a longer window. The whole `make bench` took 547 s of wall time.

## Against the plan

| stage | plan, full CI profile | plan scaled to 8 arc edges | measured |
| --- | --- | --- | --- |
| device sweeps, playback and τ | 3 | 3 | 1.9 |
| training runs | 33 | 6.3 | 5.6 |
| held-out runs | 4 | 0.8 | 0.3 |
| regression, with active learning | 18 | 3.4 | 7.9 |
| Liberty, leakage and capacitance | 3 | 3 | 0.1 (ngspice only, as writing the three libraries took 5.4 s of wall time) |

Regression costs more than planned. One fit of the three figures of an arc edge takes about 13 core-seconds here against the plan's 2.25 s a model, and active learning refits the delay and slew models in each of three rounds. Scaled to 42 arc edges the two fit lines come to about 41 core-minutes against the plan's 18. That is the first line to cut by count when the six-cell profile is built, before any cell of the CI sample.

## Whole CI run

`.ci/run` on another fresh clone of commit 13f13d1, pinned to two cores with `taskset -c 4,5` and run at the same time as the benchmark above, took 570 s of wall time (853 s user and 186 s system CPU): installing the Python environment, 304 unit tests in 16 s, the CI sample, `egret check` and `signoff run signoff/egret_ci.toml`. It wrote libraries byte for byte equal to those of an eight-core build.
