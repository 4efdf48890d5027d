# Budget

CI must end within 60 minutes on two cores, on the development host and on the slower Intel Xeon at 2.00 GHz (AVX-512, OpenBLAS SkylakeX kernels) alike. The plan budgets the CI profile at 110 core-minutes costed at the slower host's seconds, and the profile, sign-off and tests are held to 95 of them, so that the larger gate set and the sigma points that come next fit within 110. The CI profile holds all six cells, the 42 conditional arc edges and the three timed paths at three written corners, trained on 32 global Sobol points per condition and on 4 box corners and 48 Sobol points per arc edge at each corner, and the Monte Carlo: 50 samples of every arc edge at tt, 0.40 V, −40 °C and at tt, 1.20 V, 25 °C, and 200 held-out samples of the slowest arc edge of each cell at sf_0p40V_m40C, in decks of ten copies.

The development host of these runs is an AMD EPYC of family 26, model 2 (Zen 5), eight cores under KVM, whose environment sets OpenBLAS to its Haswell kernels. It is not the Zen 3 host of the earlier figures in this file's history, so no figure here is compared with those.

## The slower host

A clean-clone `.ci/run` of commit 24053f0 on two cores of the slower host, with other work on its other six cores, took 68.5 minutes. We ran the same commit the same way on the development host, 2026-12-21 (`taskset -c 0,1`, empty `HOME`, our own runs on the other six cores), and take the ratio of each step as that step's factor. The steps are cut at the `egret STEP ... in N s` lines of the log.

| step on two cores | slower host (s) | development host (s) | factor |
| --- | ---: | ---: | ---: |
| environment, extraction and unit tests | 174 | 76 | 2.30 |
| sweeps, fit, arcs and τ | 131 | 48 | 2.71 |
| training and corner runs | 1296 | 436 | 2.97 |
| Monte Carlo | 1057 | 329 | 3.21 |
| models (global fits, corrections, sigma) | 331 | 83 | 3.99 |
| gate runs | 252 | 72 | 3.50 |
| Liberty, check, paths, transfer | 185 | 55 | 3.36 |
| sign-off | 685 | 189 | 3.62 |
| of it the fault entries | 604 | 173 | 3.49 |
| whole run | 4111 | 1288 | 3.19 |

ngspice runs 3.0 to 3.5 times as long there and the Gaussian-process fits 4.0 times, so one factor for every ngspice stage would misplace a few core-minutes.

## Measured run

`make bench` on a fresh clone of commit 8289e03, 2026-12-21, pinned to two cores with `taskset -c 2,3` (so two parallel jobs), empty `HOME`, while a two-core clean-clone `.ci/run` of the same commit used cores 0 and 1. `make bench` removes `build/runs`, builds the CI sample with `make library` and prints the ledger in `build/bench/ledger.csv`. ngspice runs are counted by their wall time, each on one core, and fits by their process CPU time. The lines that the bench does not count (the Python of Liberty, check, paths and transfer, sign-off, the unit tests) are the user and system CPU time of the same commands run by themselves on two cores of the CI clone.

| stage | plan (slower host) | this host, core-seconds | factor | slower host, core-minutes |
| --- | ---: | ---: | ---: | ---: |
| device sweeps, playback and τ (176 runs) | 4 | 61.0 | 2.71 | 2.8 |
| global training runs (276 decks, 2688 transients) | 25 | 248.6 | 2.97 | 12.3 |
| corner runs (111 decks, 6549 transients) | 30 | 528.2 | 2.97 | 26.2 |
| gate runs (52 decks) | 7 | 76.4 | 3.50 | 4.5 |
| regression, corrections and sigma model (84 fits) | 5 | 144.6 | 3.99 | 9.6 |
| Monte Carlo (745 decks) | 25 | 304.0 | 3.21 | 16.3 |
| Liberty, leakage, capacitance, paths and Yosys | 3 | 64.0 of runs and 27.1 of Python | 3.36 | 5.1 |
| sign-off and its fault entry | 10 | 198.0 | 3.62 | 12.0 |
| unit tests | 1 | 51.3 | 2.30 | 2.0 |
| environment and extraction | | 38.5 s of wall time on about one core | 2.30 | 1.5 |
| total | 110 | | | 92.0 |

The profile, sign-off and tests come to about 92 core-minutes on the slower host against the 95 they are held to. Four lines stay past the plan's own: the fits (9.6 against 5), Liberty with paths and Yosys (5.1 against 3), sign-off (12.0 against 10) and the tests with the environment (3.5 against 1). The global training runs (12.7 under), the Monte Carlo (8.7), the corner runs (3.8), the gate runs (2.5) and the sweeps (1.2) pay for them, which is the rebalance within the total that the plan allows.

The same commands spread by more than a tenth from run to run on this host. Sign-off measured 198.0 CPU-seconds here and 135.3 on the clone of commit c8d67ea, whose sign-off does the same work, and the corner runs took 601.3 core-seconds in the bench of c8d67ea against 528.2 here. With the lower sign-off figure the total is 88.2. The slower host itself was not available, so every figure in its column is a projection.

## Whole CI run

The clean-clone `.ci/run` of commit 8289e03 with an empty `HOME`, pinned to two cores of the development host (`taskset -c 0,1`) while the bench above used two others, took 968 s (16.1 minutes) and ended SIGNOFF PASS. Each step at its factor projects the run on the slower host.

| step on two cores | development host (s) | projected on the slower host (s) |
| --- | ---: | ---: |
| environment, extraction and 698 unit tests | 73 | 168 |
| sweeps, fit, arcs and τ | 40 | 108 |
| training and corner runs | 399 | 1185 |
| Monte Carlo | 157 | 504 |
| models | 73 | 291 |
| gate runs | 43 | 151 |
| Liberty, check, paths, transfer | 60 | 202 |
| sign-off with its one fault entry | 123 | 445 |
| whole run | 968 | 3054 (50.9 minutes) |

That is 50.9 minutes against the 60-minute limit and the 68.5 that the slower host measured before. The clean-clone run of commit c8d67ea, which differs only in taking each exp of the likelihood once a pair, took 1016 s here.

## What changed the cost

- Runs that keep delay and slew alone end their window sooner on the same time step (`doc/method.md`, Transient settings). The Monte Carlo fell from 329 s to 157 s of the two-core run and the gate runs from 72 s to 43 s, and no table, training figure or gate figure moved.
- The held-out Monte Carlo runs ten samples a deck as copies of the cell, so 120 decks pay the model load instead of 1200.
- One `[[fault]]` entry plants the patch and refits 0.40 V, −40 °C once, where two entries did it twice, side by side on the same two cores. Sign-off's fault item took 105 s here against 173 s.
- The fits take the Matern kernel's exp once for each pair of points, as the matrix is symmetric, to the same bits (`test_fit_gives_the_same_bits_on_every_host` keeps the stored optimum), which cut a fit task by about a fifth in a profile of one mux2_1 arc edge.
- Cutting counts came after these and was not needed. The first cut in the plan's order, 16 global points per condition instead of 32, was tried on the CI build and left ss_0p40V_m40C out (a21oi_2 A2@A11B10 falling slew 7.26 %, xor2_1 A@B1 falling slew 5.37 %) and sf_0p40V_m40C out (mux2_1 A0@A11S0 rising slew 5.89 %), so the profile keeps 32.
