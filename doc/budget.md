# Budget

CI must end within 60 minutes on two cores. The plan budgets the full CI profile (six cells, 42 conditional arc edges) at 100 core-minutes. The CI profile built so far holds two cells and 8 arc edges, so its lines are compared below with the plan's lines scaled by 8/42 where they scale with the arc edges.

## Measured run

`make bench` on a fresh clone of commit 82ca1c6, 2026-12-20, pinned to two cores with `taskset -c 6,7` (so two parallel jobs), empty `HOME`, with nothing else running on the machine. It removes `build/runs`, builds the CI sample with `make library` and prints the ledger in `build/bench/ledger.csv`. ngspice runs are counted by their wall time, each on one core, and Gaussian-process fits by their process CPU time.

| stage | kind | runs | core-seconds | core-minutes |
| --- | --- | --- | --- | --- |
| device sweeps | ngspice | 58 | 16.4 | 0.27 |
| EKV playback | ngspice | 58 | 13.1 | 0.22 |
| corner speeds | ngspice | 60 | 135.8 | 2.26 |
| training runs | ngspice | 246 | 478.7 | 7.98 |
| active learning | fit | 48 | 88.4 | 1.47 |
| regression | fit | 16 | 156.2 | 2.60 |
| unseen points | ngspice | 16 | 54.8 | 0.91 |
| pin capacitance and leakage | ngspice | 4 | 8.0 | 0.13 |
| total | | | 951.4 | 15.86 |

The 246 training decks hold 2304 transients (8 arc edges, 2 conditions, 144 points), and the 16 unseen-point decks hold 8 random points, 4 range corners and the review points per arc edge and corner. The pin capacitance and leakage runs are made only at the two corners written. The whole `make bench` took 594 s of wall time.

## The fits

The first active-learning round fits the delay and slew models with two restarts (81.9 core-seconds over 16 arc edges and conditions), and rounds 2 and 3 keep those hyperparameters (3.4 and 3.1 core-seconds). The final delay and slew fits start from the first round's optimum with no restart, and energy keeps two restarts, which take most of the final 156.2 core-seconds. One arc edge and condition now costs 15.3 core-seconds of fits, against 29.6 in the first slice's benchmark (commit 13f13d1), with the gate results in `doc/method.md` (try T12w against T12, which refit all rounds with two restarts).

## Against the plan

| stage | plan, full CI profile | measured, scaled to 42 arc edges |
| --- | --- | --- |
| device sweeps, playback and τ | 3 | 2.8 (does not scale) |
| training runs | 33 | 41.9 |
| unseen points | 4 | 4.8 |
| regression, with active learning | 18 | 21.4 |
| Liberty, leakage and capacitance | 3 | 0.7 (ngspice, scaled by cells) |

Two lines are over. The training runs grew by 42 % against the first slice's 338 core-seconds for the same 2304 transients, because the training box now reaches 75 τ and 375 fF, where the transients take more steps. The fits are 3.4 core-minutes over their line after the warm start. Scaled to the full profile, the measured lines with the plan's lines for the parts not built yet (Monte Carlo 16 and 7, fault 7, sign-off 3, unit tests 2) come to about 109 core-minutes, over the plan's 100 and within the 120 that CI allows. The six-cell slice must bring the two lines back by their own means before any count is cut, starting with the transient step count at the slow end of the training box and energy's restarts, and then rebalance the lines within the total.

## Whole CI run

`.ci/run` on a fresh clone of commit 9e62f30 with an empty `HOME`, pinned to two cores with `taskset -c 0,1` and nothing else running, took 726 s of wall time: installing the Python environment, 385 unit tests in 24 s, the CI sample, `egret check` and `signoff run signoff/egret_ci.toml`, which ended SIGNOFF OPEN. It wrote libraries byte for byte equal to those of an eight-core build of the same method.
