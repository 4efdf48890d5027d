# Budget

CI must end within 60 minutes on two cores, on the development host and on the slower Intel Xeon at 2.00 GHz (AVX-512, OpenBLAS SkylakeX kernels) alike. The plan budgets the CI profile at 110 core-minutes costed at the slower host's seconds. The CI profile holds all six cells, the 42 conditional arc edges and the ten timed paths at three written corners, and below 1 V it measures the input edges of the inv_8 chain at five loads for every corner process point. It is trained on 28 global Sobol points per condition and, at each written corner and arc edge, on 4 box corners and 48 Sobol points, 96 for the cells with an internal stage below 1 V, of which the 48 added run on the timing window. The gate set holds 12 random points, the 4 range corners and the review points (42 lines of twelve) an arc edge and corner. The Monte Carlo holds 20 samples of every arc edge at each of three kinds of table point, each kind on a stream of draws of its own, at sf_0p40V_m40C, and 200 held-out samples of thirteen pairs of arc edge and table point there, all in decks of ten copies.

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

## Whole CI run on the slower host

The machine of these two runs is itself an Intel Xeon at 2.00 GHz (family 6, model 85, AVX-512, OpenBLAS SkylakeX kernels, eight cores under KVM), so they need no factor. Each is a clean-clone `.ci/run` with an empty `HOME`, pinned to two cores with `taskset -c 0,1`, 2026-12-21, while our own runs used the other six cores for part of the time. Commit a72bffa adds the paths r2 and s6, and commit d34d277 adds the five held-out sigma pairs of the table-edge survey on top of it. Both ended SIGNOFF PASS.

| step on two cores | a72bffa (s) | d34d277 (s) |
| --- | ---: | ---: |
| sweeps, fit, arcs and τ | 133 | 127 |
| training and corner runs | 1433 | 1388 |
| Monte Carlo | 518 | 661 |
| models | 209 | 211 |
| gate runs | 237 | 210 |
| Liberty, check, paths, transfer | 171 | 167 |
| environment, extraction, unit tests, the tests that read the build and sign-off | 590 | 572 |
| whole run | 3291 (54.9 minutes) | 3335 (55.6 minutes) |

The five pairs add 1000 samples to the decks that the held-out set already ran, and the Monte Carlo grew by 143 s. The step of Liberty, check, paths and transfer took 171 s with five paths, where the projection of 453fc75 below gave 202 s with three. The margin is 4.4 minutes. The 200-sample training set that the sigma needs to meet its bound (development set 38, `doc/method.md`) took 109 core-minutes of ngspice on this host, so it does not fit in the CI profile.

## The input edge, measured on a third host

Commit dd1e72d drives every run below 1 V with the inv_8 chain's input edge, measures those edges at five loads, and times the paths x4 and x1 besides the five before. We measured it against commit 8dc4a00, the last one run on the slower host, on a third machine, an AMD EPYC of family 23, model 49 (Zen 2, eight cores under KVM), 2026-12-22. Both were clean-clone `.ci/run`s with an empty `HOME`, run at the same time and pinned to cores 0 and 1 and to cores 2 and 3, with nothing else running. Each step's time on the slower host is that of d34d277 there (above) times the ratio of the two commits here. 8dc4a00 differs from d34d277 only in review mends that change no run.

| step on two cores | 8dc4a00 here (s) | dd1e72d here (s) | ratio | d34d277 on the slower host (s) | dd1e72d projected there (s) |
| --- | ---: | ---: | ---: | ---: | ---: |
| sweeps, fit, arcs, τ and the input edges | 63.4 | 71.3 | 1.125 | 127 | 143 |
| training and corner runs | 694.2 | 737.7 | 1.063 | 1388 | 1475 |
| Monte Carlo | 359.4 | 388.8 | 1.082 | 661 | 715 |
| models | 87.3 | 89.0 | 1.019 | 211 | 215 |
| gate runs | 117.1 | 128.4 | 1.096 | 210 | 230 |
| Liberty, check, paths, transfer | 87.7 | 78.9 | 0.900 | 167 | 150 |
| environment, extraction, unit tests, the tests that read the build and sign-off | 289.9 | 305.9 | 1.055 | 572 | 604 |
| whole run | 1699 | 1800 | 1.059 | 3335 | 3532 (58.9 minutes) |

Both ended SIGNOFF PASS. The ngspice steps grow by 6 % to 10 %, all of it below 1 V, where every transient follows the measured edge (its 17 breakpoints against a ramp's 2 cost 3.5 % in a 64-point corner deck at ss). The margin is 1.1 minutes. An hour earlier the same host ran 8dc4a00 side by side with 64a8398, whose path decks still took 4000 steps and which measured edges at fs too, at 1568 s and 1710 s, which projected 60.6 minutes and led to the two cuts below. 8dc4a00 took 1568 s and 1699 s in the two hours, so a whole run here moves by 8 % between hours, and only the ratio of two runs side by side carries over.

## Pin capacitance and path x5, measured on a fourth host

Commit d893382 runs each pin's capacitance at every slew of its corner's index instead of once over the whole swing, times path x5 besides the seven before, and adds `tests/test_capacitance.py`. We measured it against commit b8776e5 on an AMD EPYC of family 25, model 1 (Zen 3, eight cores under KVM), 2026-12-22, as above: clean-clone `.ci/run`s with an empty `HOME`, side by side on cores 0 and 1 and on cores 2 and 3, with nothing else running. b8776e5 differs from dd1e72d only in review mends that change no run, so each step's time on the slower host is the projection of dd1e72d there (above) times the ratio of the two commits here.

| step on two cores | b8776e5 here (s) | d893382 here (s) | ratio | dd1e72d projected there (s) | d893382 projected there (s) |
| --- | ---: | ---: | ---: | ---: | ---: |
| sweeps, fit, arcs, τ and the input edges | 70.1 | 67.5 | 0.963 | 143 | 138 |
| training and corner runs | 647.9 | 650.5 | 1.004 | 1475 | 1481 |
| Monte Carlo | 302.9 | 300.6 | 0.992 | 715 | 709 |
| models | 66.2 | 66.3 | 1.002 | 215 | 215 |
| gate runs | 107.3 | 108.9 | 1.015 | 230 | 233 |
| Liberty, check, paths, transfer | 75.2 | 79.1 | 1.052 | 150 | 158 |
| environment, extraction, unit tests, the tests that read the build and sign-off | 289.4 | 288.1 | 0.996 | 604 | 602 |
| whole run | 1559 | 1561 | 1.001 | 3532 | 3536 (58.9 minutes) |

Both ended SIGNOFF PASS. The paths step grew from 43.3 s to 48.7 s with x5, and the Liberty step, which now runs 16 edges of 100 steps a pin where it ran one transient of 4000 steps, from 19.4 s to 19.6 s. Sign-off's arcs check, which no longer simulates capacitance, fell from 25 s to 23 s. The steps that this change does not touch moved by −3.7 % to +1.5 %, which is the noise of a pair. The margin is 1.1 minutes. Half an hour earlier, commit 9ea4a55 against b8776e5 took 1643 s and 1609 s and projected 60.1 minutes. Its capacitance test then ran windows of 200 τ at 20000 steps, 10.9 s on two cores, which d893382 cut to 2.7 s, and the rest of the difference between the two pairs is the noise of a pair (the unit tests of b8776e5 took 102.7 s in the first and 88.3 s in the second).

## Pin capacitance windows and the chains x1e and x1f, on the slower host

Commit f23cc14 takes each pin's capacitance from the greatest of three windows of its edges and times the chains x1e and x1f besides the eight paths before. We ran it against commit 5c221fb on the slower host itself, an Intel Xeon at 2.00 GHz (family 6, model 85, eight cores under KVM), 2026-12-23: clean-clone `.ci/run`s with an empty `HOME`, side by side on cores 0 and 1 and on cores 2 and 3, with nothing else running. These are whole runs there, so they need no projection.

| step on two cores | 5c221fb (s) | f23cc14 (s) |
| --- | ---: | ---: |
| sweeps, fit, arcs, τ and the input edges | 127.5 | 127.8 |
| training and corner runs | 1116.5 | 1111.5 |
| Monte Carlo | 497.2 | 514.6 |
| models | 158.6 | 159.4 |
| gate runs | 182.3 | 189.3 |
| Liberty | 31.7 | 36.1 |
| check, paths, transfer | 86.6 | 105.1 |
| environment, extraction, unit tests, the tests that read the build and sign-off | 531.6 | 524.2 |
| whole run | 2732 (45.5 minutes) | 2768 (46.1 minutes) |

The paths step grew from 67.4 s to 84.8 s with the two eight-cell chains, and the Liberty step, whose capacitance transients now run to the edge's end on the same 100 steps, from 31.7 s to 36.1 s. The margin is 13.9 minutes. f23cc14, whose samples were made on this host, ran 1093 unit tests and ended SIGNOFF PASS. 5c221fb ran 1048 and ended SIGNOFF FAIL on sign-off's rebuilt item alone, because its committed ss_0p40V_m40C sample, made on an AMD host, differs from this host's rebuild in one internal power entry of a21oi_2 by 1.15 % (7.84426e-08 against 7.75437e-08 pJ, where the table's entries reach 1e-4 pJ). Its figures are those of a whole run all the same, as the rebuilt item takes 1 s. The earlier whole runs on this host above, with other work on its other cores, took 54.9 and 55.6 minutes on commits with less to run, so the load of a host's other cores moves a run by about ten minutes.

## Measured run

`make bench` on a fresh clone of commit 453fc75, 2026-12-21, pinned to two cores with `taskset -c 2,3` (so two parallel jobs), empty `HOME`, while a two-core clean-clone `.ci/run` of the same commit used cores 0 and 1 and nothing else ran. `make bench` removes `build/runs`, builds the CI sample with `make library` and prints the ledger in `build/bench/ledger.csv`. ngspice runs are counted by their wall time, each on one core, and fits by their process CPU time. The lines that the bench does not count (the Python of Liberty, check, paths and transfer, sign-off, the unit tests) are the user and system CPU time of the same commands run by themselves on two cores of the CI clone.

| stage | plan (slower host) | this host, core-seconds | factor | slower host, core-minutes |
| --- | ---: | ---: | ---: | ---: |
| device sweeps, playback and τ (176 runs) | 4 | 76.1 | 2.71 | 3.4 |
| global training runs (240 decks, 2352 transients) | 25 | 245.5 | 2.97 | 12.2 |
| corner runs (111 decks, 6552 transients, and 38 timing-window decks, 2304 transients) | 30 | 701.5 | 2.97 | 34.7 |
| gate runs (80 decks, 2965 transients) | 7 | 156.8 | 3.50 | 9.1 |
| regression, corrections and sigma model (84 fits) | 5 | 110.6 | 3.99 | 7.4 |
| Monte Carlo (36 training and 120 held-out decks of ten copies, 4120 samples, and 6 nominal decks) | 25 | 370.5 | 3.21 | 19.8 |
| Liberty, leakage, capacitance, paths and Yosys | 3 | 63.9 of runs and 20.9 of Python | 3.36 | 4.7 |
| sign-off and its fault entry | 10 | 152.8 | 3.62 | 9.2 |
| unit tests and the tests that read the build | 1 | 87.4 | 2.30 | 3.4 |
| environment and extraction | | about 40 s of wall time on about one core | 2.30 | 1.5 |
| total | 110 | | | 105.4 |

The profile, sign-off and tests come to about 105 core-minutes on the slower host against the 110 of the plan. The Monte Carlo holds 20 samples at each of three kinds of table point for every arc edge at sf_0p40V_m40C (2520 samples) and 200 held-out samples of eight pairs (1600), and it stays inside its line of 25. Stages that this change did not touch ran slower on this host than in the bench of commit 39ab198 the same morning (global training 245.5 against 252.7 core-seconds, the corner runs 701.5 against 746.5, the gate runs 156.8 against 146.4), so this bench is of the same day's speed to within about 5 %.

## Whole CI run on the development host

The clean-clone `.ci/run` of commit 453fc75 with an empty `HOME`, pinned to two cores of the development host (`taskset -c 0,1`) while the bench above used two others, took 1146 s (19.1 minutes) and ended SIGNOFF PASS. Each step at its factor projects the run on the slower host.

| step on two cores | development host (s) | projected on the slower host (s) |
| --- | ---: | ---: |
| environment, extraction and 950 unit tests | 109 | 251 |
| sweeps, fit, arcs and τ | 54 | 146 |
| training and corner runs | 478 | 1420 |
| Monte Carlo | 192 | 616 |
| models | 62 | 247 |
| gate runs | 81 | 284 |
| Liberty, check, paths, transfer | 60 | 202 |
| the 2 tests that read the build, and sign-off with its one fault entry | 110 | 398 |
| whole run | 1146 | 3564 (59.4 minutes) |

That is 59.4 minutes against the 60-minute limit, a margin of 0.6 minutes. The run of commit 39ab198 before this change took 1091 s and projected to 56.2 minutes, with its training and corner runs at 503 s against 478 s here. The Monte Carlo step grew by 18 s, the models by 15 s (the fits ran slower, and the sigma model's predictor takes about 3 s), the tests by 19 s and sign-off by 20 s (its fault entry refits the sigma model and writes the sf LVF as well). The runs of this change's earlier commits show what the counts cost: commit a29f510 (training at 20 samples a kind, 20 held-out pairs) took 1067 s on a faster hour of the host (training and corner runs 400 s) and projected to 55.6 minutes, and commit 9ef77ee (13 held-out pairs) took 1206 s with its training and corner runs at 489 s and projected to 62.5 minutes. The held-out set was cut to eight pairs for that, and the slow cross-checks share their decks.

## What changed the cost

The sigma over the table (`doc/method.md`, Monte Carlo and per-arc sigma) replaced 4200 one-cell training samples at the reference point and 1200 held-out samples with 2520 training samples at three kinds of point and 1600 held-out samples, all in decks of ten copies, and measured each count before it was taken:

- Training runs at the one corner that writes LVF, sf_0p40V_m40C, and not at tt at two conditions. ss_0p40V_m40C and typ_1p20V_25C are written without LVF.
- 20 samples a kind. 16 a kind let training noise reshape two nand3_1 delay models (`doc/method.md`, set 29).
- Eight held-out pairs, one drawn a cell and two review pairs, instead of 20 or 13, for the two-core hour.
- The predictor is evaluated once an arc edge over all its points, which took the sigma model from about 7 s to 3 s, and the two slow cross-checks share one deck a sample, which took the unit tests' slowest test from 19 s to 13 s on two cores.

The repair of the slew bend (`doc/method.md`, Slew bend) before it added 2304 corner runs, a larger gate set and three-input corrections on 100 points, and paid for them as follows, each measured on the development scan and the gate set before it was taken:

- The 48 corner points that the denser design adds run on the timing window of the gate runs, at about half the cost of a point on the energy window, and serve the slew correction alone, so the delay and energy corrections stay on the common 52 points.
- Every fit starts once. The corrections' restart had moved no prediction by more than 0.07 points, and the global fits' restart moved none of the worst figures. The fits fell from 328.7 core-seconds (one restart, every correction on all its points, bench of commit bdfe6d7) to 94.1.
- 28 global points a condition instead of 32, the plan's first means once the corner runs carry the corners. 24 left arc edges out on the development scan.
- 12 random gate points instead of the 16 first taken. Review lines of twelve points stay, because lines of eight or ten found fewer of the old misses (16 and 19 of 28 against 21).
- The fault entry runs `egret check-arcs`, which judges the gate points and the exclusions alone, instead of the whole `egret check`, twice a sign-off.
- The stage chain of an arc edge is kept per device table and process point, so the Liberty step and the checks build it once.

Pin capacitance between the slew thresholds (`doc/method.md`, Liberty) and path x5 were paid for as follows, each measured before it was taken:

- Each pin's edges run at 100 steps, where 400 moved no capacitance by more than 0.09 %, and cost the Liberty step about as much as the one transient of 4000 steps over 800 τ that they replace.
- The capacitance test runs windows of 60 τ at 3000 steps, which moved no delay or slew into the gate or the written capacitor by more than 0.002 %.

The input edge below 1 V (`doc/method.md`, Input edge) added about 6 % to every run there and two timed paths, and paid for part of it as follows, each measured before it was taken:

- The chain's edges run at 50 steps a unit of their window, where 100 moved no level by more than 0.01 of a slew, and only at the process points that train or are written at the condition.
- The path decks take 2000 steps a launch instead of 4000, which moved no path delay by more than 0.002 %. The paths step with seven paths took 45.8 s against 52.9 s with five.

Earlier changes:

- Runs that keep delay and slew alone end their window sooner on the same time step (`doc/method.md`, Transient settings). The Monte Carlo fell from 329 s to 157 s of the two-core run and the gate runs from 72 s to 43 s, and no table, training figure or gate figure moved.
- The held-out Monte Carlo runs ten samples a deck as copies of the cell, so 120 decks pay the model load instead of 1200.
- One `[[fault]]` entry plants the patch and refits 0.40 V, −40 °C once, where two entries did it twice, side by side on the same two cores. Sign-off's fault item took 105 s here against 173 s.
- The fits take the Matern kernel's exp once for each pair of points, as the matrix is symmetric, to the same bits (`test_fit_gives_the_same_bits_on_every_host` keeps the stored optimum), which cut a fit task by about a fifth in a profile of one mux2_1 arc edge.
- At commit 8289e03 cutting counts was not needed. 16 global points per condition instead of 32 were tried on that CI build and left ss_0p40V_m40C out (a21oi_2 A2@A11B10 falling slew 7.26 %, xor2_1 A@B1 falling slew 5.37 %) and sf_0p40V_m40C out (mux2_1 A0@A11S0 rising slew 5.89 %), so the profile kept 32 until the cut to 28 above.
