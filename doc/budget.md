# Budget

CI must end within 60 minutes on two cores, on the development host and on the slower Intel Xeon at 2.00 GHz (AVX-512, OpenBLAS SkylakeX kernels) alike. The plan budgets the CI profile at 110 core-minutes costed at the slower host's seconds. The CI profile holds all six cells, the 42 conditional arc edges and the three timed paths at three written corners. It is trained on 28 global Sobol points per condition and, at each written corner and arc edge, on 4 box corners and 48 Sobol points, 96 for the cells with an internal stage below 1 V, of which the 48 added run on the timing window. The gate set holds 12 random points, the 4 range corners and the review points (42 lines of twelve) an arc edge and corner. The Monte Carlo holds 12 samples of every arc edge at each of three kinds of table point, each kind on a stream of draws of its own, at ss_0p40V_m40C and at sf_0p40V_m40C, and 200 held-out samples of eight pairs of arc edge and table point at sf_0p40V_m40C, all in decks of ten copies.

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

`make bench` on a fresh clone of commit 39ab198, 2026-12-21, pinned to two cores with `taskset -c 2,3` (so two parallel jobs), empty `HOME`, while a two-core clean-clone `.ci/run` of the same commit used cores 0 and 1 and nothing else ran. `make bench` removes `build/runs`, builds the CI sample with `make library` and prints the ledger in `build/bench/ledger.csv`. ngspice runs are counted by their wall time, each on one core, and fits by their process CPU time. The lines that the bench does not count (the Python of Liberty, check, paths and transfer, sign-off, the unit tests) are the user and system CPU time of the same commands run by themselves on two cores of the CI clone.

| stage | plan (slower host) | this host, core-seconds | factor | slower host, core-minutes |
| --- | ---: | ---: | ---: | ---: |
| device sweeps, playback and τ (176 runs) | 4 | 80.9 | 2.71 | 3.7 |
| global training runs (240 decks, 2352 transients) | 25 | 252.7 | 2.97 | 12.5 |
| corner runs (111 decks, 6552 transients, and 38 timing-window decks, 2304 transients) | 30 | 746.5 | 2.97 | 37.0 |
| gate runs (80 decks, 2965 transients) | 7 | 146.4 | 3.50 | 8.5 |
| regression, corrections and sigma model (84 fits) | 5 | 94.1 | 3.99 | 6.3 |
| Monte Carlo (745 decks) | 25 | 347.3 | 3.21 | 18.6 |
| Liberty, leakage, capacitance, paths and Yosys | 3 | 60.2 of runs and 23.0 of Python | 3.36 | 4.7 |
| sign-off and its fault entry | 10 | 140.3 | 3.62 | 8.5 |
| unit tests | 1 | 54.4 | 2.30 | 2.1 |
| environment and extraction | | about 40 s of wall time on about one core | 2.30 | 1.5 |
| total | 110 | | | 103.4 |

The profile, sign-off and tests come to about 103 core-minutes on the slower host against the 110 of the plan. The corner runs stay 7 core-minutes past their line, because the cells with an internal stage need 96 points below 1 V (`doc/method.md`, Slew bend), and the gate runs, the fits, Liberty with paths and Yosys, and the tests with the environment are past theirs by 1.5, 1.3, 1.7 and 2.6. The global training runs (12.5 under, at 28 points) and the Monte Carlo (6.4 under) pay for them, which is the rebalance within the total that the plan allows. About 6.6 core-minutes remain for the sigma points that come next.

Stages that this change did not touch ran longer on this host today than in the bench of commit 8289e03 the same morning (Monte Carlo 347.3 against 304.0 core-seconds, 14 % more, and sweeps, playback and τ 80.9 against 61.0), so the figures above lean to the high side.

## Whole CI run

The clean-clone `.ci/run` of commit 39ab198 with an empty `HOME`, pinned to two cores of the development host (`taskset -c 0,1`) while the bench above used two others, took 1091 s (18.2 minutes) and ended SIGNOFF PASS. Each step at its factor projects the run on the slower host.

| step on two cores | development host (s) | projected on the slower host (s) |
| --- | ---: | ---: |
| environment, extraction and 725 unit tests | 90 | 207 |
| sweeps, fit, arcs and τ | 52 | 141 |
| training and corner runs | 503 | 1494 |
| Monte Carlo | 174 | 559 |
| models | 47 | 188 |
| gate runs | 78 | 273 |
| Liberty, check, paths, transfer | 56 | 188 |
| sign-off with its one fault entry | 90 | 326 |
| whole run | 1091 | 3375 (56.2 minutes) |

That is 56.2 minutes against the 60-minute limit. The same run of commit f2ce855 (12 random gate points, every fit with one restart, the fault entry on the whole `egret check`) took 1159 s and projected to 60.9 minutes, and that of commit 8472094 (32 global points, 16 random gate points) 1196 s. The run of commit 8289e03 before this change took 968 s (50.9 minutes projected).

## What changed the cost

The repair of the slew bend (`doc/method.md`, Slew bend) added 2304 corner runs, a larger gate set and three-input corrections on 100 points, and paid for them as follows, each measured on the development scan and the gate set before it was taken:

- The 48 corner points that the denser design adds run on the timing window of the gate runs, at about half the cost of a point on the energy window, and serve the slew correction alone, so the delay and energy corrections stay on the common 52 points.
- Every fit starts once. The corrections' restart had moved no prediction by more than 0.07 points, and the global fits' restart moved none of the worst figures. The fits fell from 328.7 core-seconds (one restart, every correction on all its points, bench of commit bdfe6d7) to 94.1.
- 28 global points a condition instead of 32, the plan's first means once the corner runs carry the corners. 24 left arc edges out on the development scan.
- 12 random gate points instead of the 16 first taken. Review lines of twelve points stay, because lines of eight or ten found fewer of the old misses (16 and 19 of 28 against 21).
- The fault entry runs `egret check-arcs`, which judges the gate points and the exclusions alone, instead of the whole `egret check`, twice a sign-off.
- The stage chain of an arc edge is kept per device table and process point, so the Liberty step and the checks build it once.

Earlier changes:

- Runs that keep delay and slew alone end their window sooner on the same time step (`doc/method.md`, Transient settings). The Monte Carlo fell from 329 s to 157 s of the two-core run and the gate runs from 72 s to 43 s, and no table, training figure or gate figure moved.
- The held-out Monte Carlo runs ten samples a deck as copies of the cell, so 120 decks pay the model load instead of 1200.
- One `[[fault]]` entry plants the patch and refits 0.40 V, −40 °C once, where two entries did it twice, side by side on the same two cores. Sign-off's fault item took 105 s here against 173 s.
- The fits take the Matern kernel's exp once for each pair of points, as the matrix is symmetric, to the same bits (`test_fit_gives_the_same_bits_on_every_host` keeps the stored optimum), which cut a fit task by about a fifth in a profile of one mux2_1 arc edge.
- At commit 8289e03 cutting counts was not needed. 16 global points per condition instead of 32 were tried on that CI build and left ss_0p40V_m40C out (a21oi_2 A2@A11B10 falling slew 7.26 %, xor2_1 A@B1 falling slew 5.37 %) and sf_0p40V_m40C out (mux2_1 A0@A11S0 rising slew 5.89 %), so the profile kept 32 until the cut to 28 above.
