# Method

The figures on this page come from the CI-profile build (`make library`, `PROFILE=ci`) of the six-cell slice on the development machine, 2026-12-20, unless a line names another run. The CI profile covers all six cells (sg13g2_inv_8, sg13g2_nand3_1, sg13g2_a21oi_2, sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_nor2b_1) at the conditions 0.40 V, −40 °C and 1.20 V, 25 °C, and judges the corners typ_1p20V_25C, ss_0p40V_m40C and sf_0p40V_m40C. It writes all three. Sections that give two-cell figures name the earlier build that made them.

## Netlists and process points

We characterise the netlists that `signoff extract signoff/egret_ci.toml` writes to `build/extracted/`. These are the kit's layouts extracted by Magic with wire capacitance only, which is what sign-off simulates with `parasitics = "c"`. Magic splits multi-finger devices, so the six cells hold five device geometries, all with L = 0.13 µm: NMOS W = 0.55 and 0.74 µm, PMOS W = 0.84, 1.00 and 1.12 µm.

A process point is one set of device parameters:

| points | section of cornerMOSlv.lib | seed |
| --- | --- | --- |
| tt, ss, ff, sf, fs | `mos_tt` … `mos_fs` | none |
| stat00 … stat23 | `mos_tt_stat` | `.options seed=20260` … `20283` |

The global training runs visit tt, ss, ff and the 24 statistical points, and every written corner, sf among them, gets its own corner runs on top (Training runs). The global model alone reaches sf and fs through the EKV features, which What the EKV features carry measures. The kit's `sg13g2_moslv_stat.lib` lacks the comma before `num_sigmas` in the PMOS `muew` line. We use the file as it is. The plan's feasibility run found that PMOS `muew` then stays nominal in every sample, and we have not measured this again.

## Device sweeps and the EKV fit

One deck per condition and process point (`decks/device_sweep.sp`) sweeps VGS from 0 to VDD + 0.2 V in 5 mV steps for all five geometries at once, with source and bulk grounded, at VDS = VDD and VDS = VDD/2, with `reltol = 1e-6`. The fit (`egret/devices/ekv.py`) uses the charge-based EKV 3.0 relations of the thesis (Nanowatt design methodology dedicated to smart-card applications, sections on the inversion concept and on the EKV 3.0/ACM model):

- gm/ID is the central difference of ln ID. On the 5 mV grid a difference of ID itself lags an exponential by (step/(n·UT))²/6, which biased IS by more than 1 % at −40 °C. n = 1/(UT · max gm/ID), where the maximum is taken on a five-point running median. PSP shows single-point kinks in weak inversion (a 4.5 % spike at VGS = 0.135 V for NMOS 0.74 µm at stat03, 0.40 V, −40 °C), and in a development run of the CI profile with the raw maximum that kink set n and pushed the playback error to 24 %.
- IS is fitted by least squares of ln(gm·n·UT/ID) against ln((√(1+4·IC) − 1)/(2·IC)), IC = ID/IS, over the sweep points past the plateau whose normalised gm/ID lies between 0.27 and 0.98. That band is IC from about 0.02 to 10, the range the playback judges. In a development run, fitting up to IC ≈ 400 at 1.20 V gave 32.8 % worst playback error for the PMOS, because mobility reduction bends gm/ID there.
- VT0 is the gate voltage where IC = 0.61, which is where VP = VS (q ≈ 0.426 solves 2q + ln q = 0).
- The gm/ID curve is stored against IC on 26 points from 10⁻³ to 10², and is left empty (NaN) where the sweep does not reach.

At VGS = VDS = VDD the NMOS 0.74 µm sits at IC = 0.051 (tt), 0.006 (ss) and 0.018 (sf) at 0.40 V, −40 °C, and at IC ≈ 95 at 1.20 V, 25 °C, so the two CI conditions cover weak and strong inversion, and the PMOS of sf (IC = 0.16) is in moderate inversion.

The playback (`decks/device_playback.sp`) runs 20 seeded gate voltages off the sweep grid per geometry, condition and process point as PSP operating points, and compares the EKV drain current where 10⁻³ < IC < 10. The gate is 25 %.

| condition | NMOS worst | PMOS worst |
| --- | --- | --- |
| 0.40 V, −40 °C | 6.0 % | 17.3 % |
| 1.20 V, 25 °C | 12.8 % | 21.6 % |

## Arcs

`egret/cells/arcs.py` runs one DC deck per cell over every input vector at tt, 1.20 V, 25 °C, reads each output as 0 below 10 % and 1 above 90 % of VDD (and stops on anything between), and compares the table with the kit's Verilog model simulated in Icarus Verilog. A pin controls the output under a side state when toggling it toggles the output. A pin with more than one such state gets one conditional arc per state, with its `when`. The six cells have 21 conditional arcs, so 42 arc edges are simulated and fitted:

| cell | arcs (pin and side state) |
| --- | --- |
| sg13g2_inv_8 | A |
| sg13g2_nand3_1 | A, B, C |
| sg13g2_a21oi_2 | A1, A2, B1 under !A1&!A2, !A1&A2 and A1&!A2 |
| sg13g2_mux2_1 | A0 and A1 under either level of the other data input, S under !A0&A1 and A0&!A1 |
| sg13g2_xor2_1 | A under !B and B, B under !A and A |
| sg13g2_nor2b_1 | A, B_N |

For each arc edge the switch-level states before and after the input edge give the device turned on and the one turned off in the stage that drives the output, the stack depth of the pulling path, the device nearest the output, and the parallel fingers of the switching device among the stage's devices (two for every device of a21oi_2, eight for inv_8). When the input reaches that stage only through an internal net, the stage that drives the net is found the same way, down to the input. mux2_1 passes every arc through net6 (its S arc under A0&!A1 also through sb), xor2_1 passes A and B under the other input low through net1, and nor2b_1 passes B_N through b. These 18 arc edges have two or three stages, and the other 24 have one.

The Liberty writer adds an unconditional arc for each pin with side states (a21oi_2 B1, mux2_1 A0, A1 and S, xor2_1 A and B, 12 arc edges), so the written libraries hold 54. Each of its tables lies on the union of its states' indexes and holds the greatest written state table at every point, so its bilinear interpolation is at or above every state everywhere, and such a table can hold more than 16 points an axis. Its sense is that of its states or `non_unate` where they differ. Under case analysis OpenSTA 3.1 takes the delay from the arc whose `when` holds, but the output slew from the greatest of all the pin's arcs (`tests/test_sta_conditional.py`), which the path slice has to measure.

## Corner speed

τ is the FO1 delay of a chain of five sg13g2_inv_8 (extracted), averaged over both edges at the third stage (`decks/inv_chain.sp`). It places the training points in slew and sizes the transient windows, and it does not depend on the EKV fit.

| condition | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- |
| 0.40 V, −40 °C | 26.2 ns | 347 ns | 3.87 ns | 53.5 ns | 37.6 ns |
| 1.20 V, 25 °C | 22.1 ps | 26.5 ps | 17.2 ps | 21.1 ps | 21.8 ps |

## Input edge

Below 1 V every run drives the switching input with the edge that a cell output makes, scaled to the run's slew, and not with a straight ramp. In weak inversion a stage's current grows by a factor of e for every n·UT of input swing until the input reaches its rail, so the last few percent of an edge set much of the next stage's delay. In the CI build of commit dd1e72d the edges of the chain below reach 99 % of their swing 1.03 to 1.29 of their 20 % to 80 % time after their 50 % point at 0.40 V, −40 °C, except sf rising (0.72 to 1.03), where a straight ramp takes 0.82. A nand3_1 on a node of 100 fF at tt, 0.40 V, −40 °C, driven by a straight ramp of the edge's 20 % to 80 % time, switches 7.7 % early against the chain itself, and 0.8 % early on the measured edge (`test_measured_edge_drives_a_small_gate_as_the_chain_does`).

The edge comes from a chain of three sg13g2_inv_8 at the run's condition and process point (`egret/cells/drive.py` on `decks/inv_chain.sp`), every node loaded by the same capacitance and the last node by no gate. Its rising and falling edges are measured at 1 % to 99 % of the swing between the node's settled levels, closed to the rails along their outermost segments, and scaled so that the 20 % to 80 % time is the unit. The loads are 0, 10, 30, 100 and 300 fF (`[drive]` in `flow.toml`), which give 20 % to 80 % times from 0.32 τ to 0.43 τ at no load up to 3.3 τ to 10.8 τ at 300 fF. Beyond 300 fF the shape holds from 10 % of the swing on, where 1 pF and 3 pF moved no level by more than 0.039 of a slew, while the first few percent of sf's slowly starting rising edge begin up to 0.43 of a slew earlier at 3 pF. The shape changes with the slew most at sf rising, where the 99 % point moves from 1.03 to 0.72 slews after the 50 % point, so the edge at a slew between two measured ones takes the absolute time at each level by linear interpolation in slew, and below the first or above the last the nearest shape is scaled.

The last node carries no gate, because a gate there kicks the node back through its Miller capacitance as its own output swings, and that part of the edge belongs to the receiving cell. With an inv_8 there, the falling edge at sf_0p40V_m40C has a shoulder between 70 % and 90 % of its swing that a cell driving a wire and a small gate does not make. Leaving the receiver's kick out makes a stage on a lightly loaded node switch early against the chain. A nand3_1 on 10 fF comes out 4.7 % fast, which is kept as a listed miss (`flow:case:drive_10fF`).

Each corner process point (tt, ss, ff and every written corner's) gets its own edges, and a statistical sample takes those of tt at its condition. At the kit's own conditions (1.20 V in the CI profile) every run keeps the straight ramp, because the kit's tables carry no driver waveform, so their slews mean a ramp's, and sign-off's reference check compares our tables with them at the same slews. Capacitance runs drive the same edges as the arcs (Liberty, below). A library below 1 V carries both edges as `normalized_driver_waveform` (Liberty, below).

## Training runs

Per condition, a scrambled Sobol sequence (seed 5107) draws 28 global points over the process point (tt, ss and ff take the first third of the unit range), the input slew and the load. The training box is wider than every written table, 0.4 τ to 75 τ of the process point's own τ and 0.8 fF to 375 fF, both on log scales, so that no training point lies on a range corner of a table and the corners are interpolated rather than extrapolated. Every arc edge of the condition uses the same 28 points. No training point is chosen from a fitted value, so the points depend only on the seeds, the counts and τ. Before commit be51b38 three rounds of active learning added 48 points per arc edge, picked by the models' predictive spread. That spread follows the fitted hyperparameters, which move with the BLAS kernel, so two hosts trained on different points (see Reproducibility).

Every corner that the profile writes then gets its own corner runs at its own process point and condition, sf included: the four corners of the training box and the first N points of a second Sobol sequence (seed 6101) over the same box in slew and load (`[corner_runs]` in `flow.toml`). N is 48, and 96 for every arc edge of a cell with an internal stage (mux2_1, xor2_1 and nor2b_1, those whose netlist puts a stage between some input and the output stage) at a corner below 1 V. The longer design starts with the shorter one, and the 48 points it adds serve the delay and slew corrections alone, so they run on the timing window of the gate runs (Transient settings), which moved 53 of their 2304 delays by at most 0.055 % and their slews by at most 0.003 % against the energy window. The box corners lie outside the four range corners of the table, so those are bracketed. Training points are drawn first and never move, and the gate points keep clear of them (Unseen points, below). `points.csv` and `train.csv` carry the set in their `round` column, 0 for the global points and 1 for the corner runs. The CI build of commit 39ab198 ran 11,208 transients (42 arc edges, 2352 global and 8856 corner points, 2304 of them on the timing window) and none failed. Up to commit 6388096 the global points were 32 a condition. With the corner runs carrying each written corner, 28 met the development scan of the Slew bend section below with no arc edge out (worst 0.93 of the bound against 0.95 with 32), while 24 left 2 out at typ_1p20V_25C and 1 at ss_0p40V_m40C, so the CI profile takes 28 to pay for the denser corner design. A correction needs all four box corners and all but at most 8 of its Sobol points.

The transient window of a training or corner run is the input edge plus eight delay guesses, and the step limit is a thousandth of that span. Runs that keep delay and slew alone end their window sooner on the same step (Transient settings, below). The guess adds up the stages of the arc edge. Each scales τ by the drive of its device turned on against inv_8's and by its load against the 27.7 fF that an inv_8 stage of the τ chain drives, the output stage's load being C_L plus the cell's own output capacitance and an internal stage's the load of its net. Up to commit b7a0e57 the guess scaled τ by (1 + C_L/10 fF) and left out the cell's own capacitance, so a window at a small load was up to 180 times the delay. At sf_0p40V_m40C 27 % of the corner runs then had a 20 % to 80 % edge of fewer than five time steps, some of about one, and those slews came out long. a21oi_2 B1@A10A20 rising at 0.4 τ and 0.8 fF measured 4.217 ns at 1000 steps, 3.754 ns at 10,000 and 3.746 ns at 50,000 (12.6 % long), and at the range corner (0.5 τ, 1 fF) 4.643 ns against 4.379 ns (6.0 %). With the new guess that range corner measures 4.407 ns (0.6 % long). A first form of the new guess left the internal stages out, and mux2_1's window then ended before its output settled in 43 training points (at 1.05 to 1.15 times the output's 80 % time). Delay and slew hardly moved, but the energy lost the rest of the supply charge, 11 points changed sign, and the sf library's mux2_1 rise_power tables held 53 negative entries. The internal stages brought mux2_1's windows back up by a median of 1.51 times, and since then a point counts only when its output is within 2 % of the far rail at the window end (10 % before). With both, no rise_power entry of any written library is negative, and the negative fall_power entries that remain are the signed internal energy of a falling output. Over the CI build's training and gate runs the fewest steps on an edge are 4.0 and the median 58, and the fewest are all sf rising edges at small loads, where the sf PMOS pulls up about three times faster than the guess. ss and tt had at least 4.3 and 5.8 steps an edge before, which is why an earlier rerun of 48 points at ss with ten times the step count moved no slew by more than 0.18 %. Decks hold at most 64 points, so that one cell's corner runs spread over the workers, and splitting them changed no measured figure.

One deck (`decks/cell_arc.sp`) holds one cell at one condition and process point and runs its points with `alter`. The input is the run's input edge (Input edge, above), scaled so that its 20 % to 80 % time is the slew, a straight ramp at the kit's conditions. Each point prints one completion line with the time its transient reached and its measures, with names unique to the point, because a failed `meas` leaves an older vector of the same name in place. A point whose line is missing, whose measure failed, whose transient stopped short or whose output is not within 2 % of the far rail at the window end is rerun with a window four times as long and four times the steps, so on the first window's step, up to three times, and is then written to `build/cells/failed.csv` with no value. A retry also starts its ramp later by k/4 of a step at its k-th attempt, off the time grid of every earlier attempt. ngspice aborted a score point at typ_1p20V_25C (inv_8 A@-/fall at 61 ps and 2.0 fF) with a timestep too small just where the ramp starts, and on the same grid the retry aborted again and stopped the step (`test_retry_after_a_timestep_abort_at_the_ramp_corner_measures`).

Energy is the supply charge over the window times VDD. Internal energy subtracts the leakage of the starting state up to the input's 50 % point and that of the final state after it (both read from the supply current at the window's ends), and the load's C·V² where the cell charges the load.

## Transient settings

Every ngspice stage pays for its transients by the time point. The step limit, a thousandth of the span from the input's start to eight delay guesses after its edge, sets every step. ngspice's truncation-error control adds almost none, so a transient's cost follows its time points, and the deck load of about 0.2 s is paid once a deck. `make study-settings` measures what each setting costs and what it moves. Its sample is every third of the 42 arc edges in key order at each CI corner, on the four box corners and the first eight Sobol points of the corner design (504 transients), and 50 Monte Carlo samples (the seeds of set 1, tt, 0.40 V, −40 °C) of the 14 arc edges of inv_8, nor2b_1 and xor2_1 at the reference point (700 transients). Each variant runs the whole sample and is compared with the flow's settings (base) and with a converged run of four times the steps and reltol 10⁻⁵ (fine). A variant may move no delay or slew by more than 0.2 % and no spread s by more than a tenth of its sampling error at 200 samples (0.50 %).

| variant | time points | cost | worst delay change | worst slew change | worst s change | delay, slew against fine | energy change |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| base: 1000 steps, reltol 10⁻⁴, trap, every vector, window of 8 guesses | 1014 | 1.00 | | | | 0.65 %, 0.97 % | |
| fine: 4000 steps, reltol 10⁻⁵ | 4015 | 3.54 | 0.65 % | 0.96 % | 0.13 % | | 0.6 % |
| only the measured vectors kept | 1014 | 1.03 | 0 | 0 | 0 | 0.65 %, 0.97 % | 0 |
| reltol 3·10⁻⁴ | 1014 | 1.00 | 0.98 % | 0.18 % | 0.00 % | 1.22 %, 0.97 % | 0.6 % |
| reltol 10⁻³ | 1014 | 1.05 | 1.72 % | 0.20 % | 0.06 % | 1.74 %, 0.96 % | 0.6 % |
| gear | 1015 | 1.06 | 1.28 % | 0.84 % | 0.08 % | 1.92 %, 1.46 % | 0.8 % |
| 500 steps | 515 | 0.61 | 4.25 % | 2.89 % | 0.31 % | 4.87 %, 3.89 % | 1.2 % |
| 250 steps | 265 | 0.42 | 3.89 % | 11.76 % | 1.86 % | 4.51 %, 12.85 % | 2.6 % |
| window of 4 guesses, same step | 589 | 0.71 | 0 | 0 | 0 | 0.65 %, 0.97 % | 18.2 % |
| window of 3 guesses, same step | 484 | 0.67 | 0 | 0 | 0 | 0.65 %, 0.97 % | 29.4 % |
| window of 2 guesses, same step | 398 | 0.64 | 0 | 0 | 0 | 0.65 %, 0.97 % | 49.5 % |
| window and step span of 4 guesses, 500 steps | 515 | 0.65 | 0.08 % | 0.54 % | 0.16 % | 0.67 %, 0.89 % | 18.2 % |

Cost is the variant's ngspice core-seconds over the base's (110.9 core-seconds), and the energy change is the worst change of internal energy over the energy plus the load's C·V². The figures are from `make study-settings` on the CI build of commit c8d67ea, 2026-12-21, four jobs on four cores of the development host.

- Tolerance and integration method cost nothing here, because the step limit and not Newton's iterations sets the work, and they move delays by 1 % to 2 % at the slow sf and ss points, where the delay is a small part of the switching time.
- Fewer steps save in proportion and move slews by 3 % to 12 %.
- Keeping only the measured vectors saves nothing.
- A shorter window on the same step keeps every time point up to its end, so delay, slew and spread come out the same to the last printed digit. The energy does not. Four guesses after a slow ramp the supply current is still well above the final state's leakage, although the output is within 2 % of its rail, and the leakage read from the last tenth of the window takes real switching charge with it, up to 18 % of the energy plus C·V² at four guesses and 50 % at two.

The flow therefore keeps every setting for training and corner runs, whose energy the regression fits, and ends the window sooner where only delay and slew are kept: gate, score and Monte Carlo runs, whose energy is not written (`NaN` in `heldout.csv`). A point that has not settled at the shorter window's end is retried as before, on the same step. `make study-windows GUESSES="2 3 4 6 8"` measured the windows of these runs on the CI build of commit c8d67ea, 2026-12-21, four jobs on four cores of the development host, in ngspice core-seconds with the decks that needed a retry (606 one-cell Monte Carlo decks, 120 held-out decks and 46 gate decks on the first window).

| window after the input edge | one-cell Monte Carlo decks | held-out copies decks | gate decks |
| --- | ---: | ---: | ---: |
| 2 guesses | 222 s, 19 retried | 146 s, 61 retried | 78 s, 6 retried |
| 3 guesses | 255 s, 1 retried | 155 s, 44 retried | 86 s, 0 retried |
| 4 guesses | 302 s, 0 retried | 127 s, 14 retried | 96 s, 0 retried |
| 6 guesses | 367 s, 0 retried | 111 s, 0 retried | 100 s, 0 retried |
| 8 guesses | 390 s, 0 retried | 109 s, 0 retried | 113 s, 0 retried |

Decks of one cell cost least at two guesses, retries included. The held-out decks of ten copies cost least at six or eight guesses, the same within the spread of the measurement, because a copy that has not settled reruns all ten. `flow.toml` sets `timing_settle_guesses = 2` and `copies_settle_guesses = 6`. On the CI build every `train.csv` and `heldout.csv` delay and slew, every training Monte Carlo figure and the three libraries came out byte for byte the same as with eight guesses.

## Regression

One Gaussian process per condition, arc edge and figure, with scikit-learn's anisotropic Matern kernel (ν = 2.5) plus white noise, features scaled to unit range, `random_state` 0, length scales of at least 0.05 and noise of at most 1 % of the target variance. The thirteen features are ln IC, n·UT, VT0, ln IS and the log of the drain current at VDS = VDD/2 of the device the edge turns on and of the one it turns off in the output stage, the log of the input slew over the output's RC time, ln(slew·I_on/(C_L + C_int)), the log of the input slew over the RC time of the first stage the input drives, ln(slew·I_on,1/C_1), and ln C_L. Dividing the slew by an RC time puts a slow process point and a fast one at the same feature value when the input is equally slow for both. For a single-stage arc edge the first stage is the output stage, and the second slew feature is held at zero. A copy of the first one would leave the two length scales free along a ridge of equal likelihood, where the optimiser stops at a point that depends on rounding. Each figure is fitted from the default start alone. Up to commit 6050fc1 it took two restarts and up to commit f2ce855 one. Dropping the second cut the fits' CPU time by about a quarter in the CI build and moved no gate figure. Dropping the last, with the corner runs of the Slew bend section below in place, left the worst ratios of the development scan and the gate set where they were (0.93, 0.79 and 0.63 of the bound at ss, sf and typ), gave half of the predictions to the printed digit and moved the rest by up to 1.6 points, and cut the fits' CPU time by about a fifth. The likelihood and its gradient are our own (`egret/model/gp.py`), with scikit-learn's kernel, parameters and bounds, and the optimiser is SciPy's truncated Newton method (TNC) with at most 3000 evaluations a start. Neither calls BLAS, and every exp and log in the likelihood, the features, the physical estimates and the slew estimate's fit goes through the C library and not through NumPy's vectorised functions (`egret/model/portable.py`). Before commit be51b38 the optimiser was L-BFGS-B, whose SciPy build calls BLAS, on scikit-learn's likelihood, which calls LAPACK, and the slew estimate was fitted by `least_squares`, which calls LAPACK too. A rounding difference in any of them sent some fits to another local optimum (see Reproducibility). scikit-learn still conditions the final model on the chosen hyperparameters and makes the predictions, which moves a prediction by rounding only. A refit needs only `points.csv` and `train.csv`.

Each written corner then gets a correction per arc edge and figure, fitted on that corner's own runs alone. It is a Gaussian process of the same kind in three inputs, ln(slew/τ), ln C_L and the bend coordinate, each scaled to the span it takes over the training box, and it fits the residual of the global model's own target, the measured target less the global prediction. The corrected prediction is the global one plus the correction, carried back through the same target. The residual is taken on the target and not on the figure, because delay and energy change sign inside the box, and a ratio of figures has no log there (`test_correction_carries_a_negative_delay_and_energy`). The global model carries the EKV physics, and the correction holds only what the corner's runs show that it missed. A correction is refused at any process point but the one it was fitted at. On the development scan below a restart of the corrections moved no prediction by more than 0.07 points and took twice their CPU time. The points that the denser design adds hold the slew bend, so they serve the slew correction alone, and the delay and energy corrections are fitted on the common 52 points (the added points run on the timing window and keep no energy). On the development scan and the gate set this moved the worst delay from 1.91 % to 2.54 % at sf_0p40V_m40C and from 0.86 % to 1.08 % at ss_0p40V_m40C (0.51 and 0.22 of the bound), and it saves two fits of 100 points a correction.

The bend coordinate is ln(s_gate·I/((C_L + C_int)·VDD)), the 20 % to 80 % time of the ramp at the output stage's gate (the input slew for a single-stage arc edge) over the output stage's RC time, both from the EKV stage model below, with I the net current of the output stage once its input has settled. The output slew leaves its RC floor and starts to follow its input at about a constant value of it. In ln slew and ln load that place runs diagonally, and at 0.40 V it moved by a factor of about 4 in slew between 1 fF and 30 fF (ss xor2_1 B@A1 rising). A kernel whose length scales lie along ln slew and ln load cannot follow a narrow diagonal ridge with 52 points, and the third input lets it lie along one axis. The coordinate depends only on the EKV fit, the slew and the load, so it is the same on every host.

The targets are what a physical estimate misses:

- delay: ln((delay + h·slew)/t_ramp), where h·slew is the input edge's time from its start to its 50 % point (h = 1/1.2 for a straight ramp) and t_ramp the time from the start of the input edge until the output has moved half its swing in the ramp model below,
- slew: ln(slew_out/s_est), with s_est = ((a·s_ramp)^p + (b·s_gate)^p)^(1/p), where s_ramp is the 20 % to 80 % time of the ramp model, s_gate the 20 % to 80 % time at the output stage's gate (the input slew for a single-stage arc edge), and a, b and p are fitted per condition and arc edge,
- energy: internal energy over C_int·VDD², signed and linear.

The ramp model integrates the net current into the output while the input edge moves. The device turned on carries IS·IC(u·VDD) and the device turned off IS·IC((1 − u)·VDD), where u is the share of its swing that the input edge has covered and IC follows the charge-based EKV law (2q + ln q = (VG − VT0)/(n·UT), IC = q² + q) with the fitted IS, n·UT and VT0. Each is scaled by its parallel fingers over its stack depth, and the device turned off takes these from the arc's other edge. The law has no mobility reduction, so IC is capped at the value measured at VDD. The net current is counted where it is positive, and after the edge it stays at its final value. Each measured shape of the input edge gives a time, and between the slews of two shapes the time is interpolated linearly in slew, as the edge itself is. The output reaches level x of its swing when the integrated charge reaches x·(C_L + C_int)·VDD. For a fast input this reduces to 0.5·(C_L + C_int)·VDD/I_on, the estimate of the first slice. For a slow input it places the switching point where the two devices balance, plus the lag that the weak-inversion current needs to move the charge. At 0.40 V that balance point moves far from mid-swing. It lies at 0.36 of the falling input swing for sg13g2_inv_8 rising at sf and at 0.47 at tt, and at 60 τ and 1 fF the output's 50 % point follows after about 2·n·UT more of input swing.

An arc edge with internal stages runs the ramp model stage by stage. Each stage uses its own devices, stack and fingers, and its load C_1 is the wire capacitance of its net, 1 fF per µm of device width on the net and 1.6 fF per µm of gate width that the net drives (the sg13g2_inv_8 input capacitance at typ_1p20V_25C over its gate width). The internal net is then taken as an input edge of the next stage's kind (rising or falling) with its own 20 % to 80 % time and 50 % point, and drives the next stage. Without this the estimate of mux2_1, xor2_1 and nor2b_1 assumed that the input drove the output stage directly. It was then off by up to 87 % on delay and up to 949 % on slew at ss_0p40V_m40C, and with the chain the spread of ln(figure/estimate) over the training runs at 0.40 V, −40 °C fell from 0.24–0.58 to 0.08–0.17 on delay and from 0.68–1.04 to 0.07–0.28 on slew for these arc edges, about what the single-stage arc edges show (0.02–0.25 and 0.11–0.36).

C_int is the extracted wire capacitance on the output net plus 1 fF per µm of device width on it. The drain current at VDS = VDD/2 has been a feature since the first slice. An earlier version of this page said it was tried and not used, which was wrong.

## Liberty

The header (units, thresholds, `slew_derate_from_library`, `default_max_capacitance`) is read from the kit's `sg13g2_stdcell_typ_1p20V_25C.lib` with liberty-parser and written unchanged. No table of a shipped library is read. Each table starts on 8 × 8 geometric points over the table range, 0.5 τ to 60 τ of the corner and 1 fF to 300 fF. At every cell midpoint the regression is compared with bilinear interpolation, and an index point is inserted where they differ by more than 1 % (or 0.1 ps for times), up to 16 points an axis. `build/lib/grids.csv` records each table's size and its worst remaining miss. Energy is judged only by sign-off's factor of 1.35 on each pin's rise plus fall energy.

Each table template carries the index of the first table of its size, although every table gives its own. ABC's Liberty reader (`read_lib` in Yosys's ABC) stops with a segmentation fault on a template without an index, which is how our first six-cell library failed to map.

Pin capacitance is chosen to err on the safe side, so that no driver is loaded with less than its receiver takes while the driver's edge moves. Each edge of a pin runs at every slew of the table index, with the corner's input edge (a straight ramp at the kit's conditions), the pin's side state on the other inputs and 1 fF on the output, from the operating point of the level it leaves. The run measures the charge that the input source delivers over three windows of the edge, each divided by its share of the swing: from the edge's start to its 50 % point, which sets the driver's delay, from 20 % to 80 %, which sets its slew, and the whole edge, whose tail in weak inversion sets much of the next stage's delay. The run keeps the greatest of the three, and the library carries the mean over the slews (`egret/liberty/static.py`). The charge a pin takes after its edge has ended is left out, because the driver then sits at its rail and none of its timing points moves. A gate takes its charge unevenly, because its channel inverts late in the edge and its output's Miller charge arrives as the output switches, so no single capacitor stands for it. At 0.40 V the whole edge gives the greatest value on most edges (inv_8 A rising at ss_0p40V_m40C 20.1 fF, against 14.9 fF between the slew thresholds alone), and at typ_1p20V_25C the slew thresholds give it in about three runs of five. In the CI-profile build of commit f51e21e the written values are 0.83 to 1.02 of the charge between the pin's two settled states at ss_0p40V_m40C (median 0.93), 0.77 to 1.13 at sf_0p40V_m40C (0.98) and 0.88 to 1.08 at typ_1p20V_25C (0.98), that charge being taken from a development run of the same decks. At typ_1p20V_25C the 28 rise and fall values of the six cells' 14 input pins lie at a median of 1.04 of the kit's own (0.85 to 1.29). In `tests/test_capacitance.py` a nand3_1 drives an a21oi_2 B1 at 0.40 V, −40 °C. Into a capacitor of the written value at the driver's own slew, the driver's delay is 6.1 % longer than into the gate at ss on a path's wire and 26.9 % longer at sf on the pin alone, and its slew 5.8 % longer and 1.8 % shorter. Sign-off compares a pin's capacitance with its charge over the swing, so the configurations declare capacitance in `[models] differs`, and `tests/test_capacitance.py` stands in for that comparison. Leakage is the supply power of each input state at DC, at the corner itself.

A library below 1 V carries its input edges as two `normalized_driver_waveform` groups, `egret_rise` and `egret_fall`, and every input pin names both with `driver_waveform_rise` and `driver_waveform_fall`. The normalized voltage is the share of the swing from the rail the edge starts at. Each group has a row at every slew of the library's tables and of the measured shapes, so a reader that scales the nearest row and one that interpolates between rows drive the same edge at every index point. Sign-off's arcs check scales the nearest row, which between the measured shapes alone differed from our interpolation by up to 8 % of a slew, and with these rows the 26 switching inputs of its arcs decks at both 0.40 V corners, in the clean-clone CI build of commit dd1e72d, follow the edge of our own decks to within 1.0·10⁻⁵ of a slew. OpenSTA 3.1, Yosys and ABC read the groups without a warning (`test_opensta_reads_library`, `test_yosys_reads_library` and `test_abc_reads_library`, each on a library with and without them). OpenSTA's default delay calculation does not use them, and they state which edge the library's slews mean. A library at the kit's conditions carries none.

## Monte Carlo and per-arc sigma

Mismatch comes from the kit's `mos_{p}_mismatch` sections of `cornerMOSlv.lib`, which draw delvto, factuo, w and l of every device instance with the Pelgrom scaling of `sg13g2_moslv_mod_mismatch.lib`. Every finger of the extracted netlists is its own instance and gets its own draw. A Monte Carlo deck (`decks/cell_montecarlo_copies.sp`) holds up to ten copies of the cell, each with its own supply, input sources and load, and is seeded by `.options seed` ahead of the library line. Every copy draws its own mismatch in netlist order, so copy 0 repeats the draw of a one-cell deck of that seed and copies 1 to 9 are new draws (`test_first_copy_holds_the_one_cell_draw`, `test_first_of_ten_copies_of_a_two_stage_cell`). The deck measures every pair of the cell's arc edges and table points by `alter`, so all the pairs of a deck see the same draws, and it never uses `reset`. A failed copy reruns its whole deck, because the draws of the later copies depend on the earlier ones, and a sample whose measurement fails after the window retries stops the step. No sample is dropped. The unit tests show that the same seed gives the same printed figures to the last digit, that another seed gives other figures, and that the deck's first point repeated at its end gives the same value (`tests/test_montecarlo_deck.py`).

The sigma is a function of the table point. A fast edge into a large load is drive-limited and carries the weak-inversion current spread straight into the delay, while a slow edge into a small load switches where the ramp crosses the stage's switching point. In the CI build the Monte Carlo σ/μ of inv_8 A's rising delay at sf_0p40V_m40C is 0.020 at the middle point and 0.152 at the slow_light point of set 37, so the sets sample kinds of table point:

| kind | input slew (τ) | load (fF) | role |
| --- | ---: | ---: | --- |
| fast | 0.5 | 300 | training, drive-limited corner of the table |
| reference | 2 | 10 | training |
| slow | 60 | 1 | training, switching-point corner of the table |
| drive | 1 | 100 | held out, drive-limited |
| middle | 8 | 30 | held out |
| switching | 25 | 2 | held out, switching point |
| light | 1 | 2 | held out, fast edge into a small load |
| heavy | 25 | 100 | held out, slow edge into a large load |
| slow_light | 52.5695 | 1.62939 | held out, review pairs only, the middle of the last slew and the first load interval of the sf_0p40V_m40C tables |
| slow_light_a0 | 45.1389 | 1.62939 | the same for mux2_1 A0@A11S0, whose last slew interval starts lower |
| fast_light | 0.745411 | 1.62939 | held out, review pairs only, the middle of the first slew and the first load interval |

| profile | set | role | process and condition | samples | arc edges and points |
| --- | --- | --- | --- | ---: | --- |
| CI | 34 | training | sf, 0.40 V, −40 °C | 20 a kind | all 42 at fast, reference and slow |
| CI | 37 | held out | sf_0p40V_m40C | 200 | 6 drawn pairs and the 7 review pairs of `tests/cases/sigma_review_pairs.csv` |
| release | 1, 3 to 7 | training | tt at 0.40 V (−40 and 25 °C), tt at 0.60 V, 125 °C, ss at 0.60 V, 25 °C, sf at 0.40 V, −40 °C, fs at 0.60 V, 125 °C | 200 a kind | all 42 at fast, reference and slow |
| release | 25, 26 | held out | sf_0p40V_m40C, fs_0p60V_125C | 200 | all 42 at the five held-out kinds |

Seeds are 40000 + 1000·set + sample (`[montecarlo]` and `[[profile.NAME.montecarlo]]` in `flow.toml`). A training set draws each kind of point from a stream of its own, which starts 1000/3 seeds further on, so its three kinds are independent samples and a scale fitted over them averages their sampling error. A deck starts at the seed of its first sample plus the index of its cell, inside the gap that its ten copies leave, so no two cells share their draws. Set numbers run from 0 to 49, so no two sets share a seed. Sets 11, 13 to 19, 21, 24, 27 to 33, 35, 36 and 38 were run or judged while the sigma model was chosen, and `flow.toml` lists them as development sets, which no held-out set may be. `test_no_heldout_seed_is_a_training_seed` checks both profiles with every stream and cell offset, the development sets and the seeds of the hand cross-checks.

The spread s of a figure is the standard deviation of ln(figure) over the samples, and σ/μ = √(exp(s²) − 1).

### Sigma model

The predictor of s at a point is the spread that the VT0 mismatch of every stage's on and off network gives through the arc edge's own model, the regression with the corner's correction, whose inputs are the EKV quantities and whose estimate is the EKV stage model. Each network's VT0 is moved by ±0.5 mV, with its measured IC at VDD and its current at VDD/2 moved as the EKV law moves them. The change of ln(delay) and ln(slew) is multiplied by that network's Pelgrom σ(VT0) over its fingers and stack (3.9 mV·µm for the NMOS and 2.2 mV·µm for the PMOS), and the networks add in quadrature, because each device is drawn on its own. Devices are moved stage by stage and not by geometry, because two stages of a cell may share a geometry. At a fast input into 300 fF the inv_8 falling delay's predictor is gm/ID·σ(VT0) of its NMOS within the test's factor of 1.5 (0.143 against 0.143, `test_sigma.py`), and at a slow input the off network moves the switching point as well.

The output stage's part and the internal stages' part keep their own scale, so s² = (k_out·x_out)² + (k_in·x_in)², and a single-stage arc edge has k_out alone. The scales are fitted per arc edge and figure to the three training kinds in log, by the geometric mean for one part and by bounded least squares for two, each within a factor of 20 of one. In the CI build 9 of 120 scales sit at that bound, all of them two-part fits of the slew, which is not written, and `doc/sigma.md` lists them. The model then takes the log residuals of the pooled scales at the three training kinds as a shape along ln(load), interpolated between them and held beyond the outer ones, so that it passes through every training point. The pooled scales alone missed their own training points by up to 48 % (xor2_1 A@B1 rising at the fast kind) and the measured spread of mux2_1 A0@A11S0 rising at its slow kind was 1.42 times theirs. A corner has sigma only where a training set ran at its own process and condition and a held-out set judges it, and σ/μ = √(exp(s²) − 1) is written at every index point of the nominal delay table only when every held-out delay pair of the corner meets the bound (Held-out bound).

Only the delay's sigma can be written (`ocv_sigma_cell_rise` and `ocv_sigma_cell_fall`). The slew's is fitted, judged and reported the same way but left out of the libraries, because where an output follows a slow input its spread comes from a gain that the VT0 model does not move, and 11 of the 13 held-out slew figures of set 37 miss the bound (`flow:sigma:ci/slew`). The budget holds one corner with a training and a held-out set, so ss_0p40V_m40C and typ_1p20V_25C are written without LVF (`flow:sigma:ci/ss_0p40V_m40C`, `flow:sigma:ci/typ_1p20V_25C`).

### Held-out bound

The LVF sigma is a value of the library, and its transistor-level reference is the Monte Carlo of the kit's mismatch, so it takes the specification's bound for unseen points, 5 %. At a held-out pair the model's sigma is its σ/μ at the point times the corner's own nominal run there, and the measured one is the sample standard deviation of the pair's 200 delays. To leave the held-out sampling out, the measured sigma carries its percentile bootstrap 95 % interval (2000 resamples from a fixed seed), and the error judged is the least that the interval allows, zero inside it. No class of arcs has a wider bound. `test_bootstrap_interval_of_a_normal_sample` holds the interval of a normal sample of 200 at about ±10 %, as 1.96/√(2·199) gives.

A pair whose delay sigma misses the bound is not written, and its corner carries no LVF at all, because OpenSTA takes an arc without a sigma table as one without variation, so a library with sigma on part of its arcs would understate a path's sigma without a word. The corner's tables are written all the same. `excluded.csv` and the pending list name each pair that missed, with its error. Where LVF is written, `egret check` also reads the written table at each held-out pair, interpolated as OpenSTA does, and judges it against the same interval and bound.

### Development scans and tries

Four development scans ran 40 samples at several points of all 42 arc edges with every point on the same draws, 2026-12-21 on the build of commit 2915a8b: set 14 at tt, 0.40 V, −40 °C, set 15 and set 17 at sf, 0.40 V, −40 °C, and set 16 at tt, 1.20 V, 25 °C. Sets 14 to 16 hold the three training kinds, drive, middle and switching, and the two other corners of the table (60 τ into 300 fF, 0.5 τ into 1 fF). Set 17 adds light and heavy and was run after the review below. Set 18 measured ten pairs again with 200 samples. The development runs drop a failed copy, so a few figures rest on 39 samples and inv_8 A falling at the drive point of set 16 on 30. A figure's error is predicted over measured σ/μ less one. At 40 samples the measured side has a standard error of about 11 %, and because all points of an arc edge share the scan's draws, that error moves an arc edge's figures together.

| try | training | scan, delay figures past 35 % | slew figures past 35 % | held-out run, worst delay |
| --- | --- | --- | --- | --- |
| D0 | earlier model, σ/μ of the reference point times the nominal table | | | the independent check: 14 of 54 figures too small, 17 too large |
| D1 | EKV stage model only, one scale trained at tt, 0.40 V | set 15: 19 of 336 | 194 of 336 | |
| D2 | edge model, one scale, 20 samples at tt, 0.40 V with the three kinds on the same draws | set 15: 22 of 336 | 69 of 336 | set 24 (12 pairs): delays within, worst +33.1 %, one slew −92.1 % |
| D3 | edge model trained on set 14's three kinds, the slew's spread blended toward a floor where the output follows its input | set 15: 29 of 336 | 95 of 336 | |
| D4 | edge model, trained at sf and ss, 10 samples on the same draws | | | set 24 (8 pairs): 2 past, −37.8 % and −36.2 % |
| D5 | D4 with two parts and a stream a kind, 8 samples a kind at ss, sf and tt at 1.20 V | set 15: 13 of 336, set 16 (typ): 46 of 336 | 98 of 336 | set 24: within, worst +31.8 % |
| D6 | D5 at ss and sf alone, 12 samples a kind | set 15: 12 of 336 | 87 of 336 | set 24: within, worst +23.7 % |
| D7 | D6 with the tables' own correction in the training predictor, 20 samples a kind at sf alone, a seed a cell, and the shape along the load where a training point missed 35 % | set 15: 12 of 336, set 17: 31 of 420 | 78 of 336 | set 30 (8 pairs): within 35 %, worst −25.6 %; at 5 % past the interval (13 pairs) 6 past, worst −28.7 % |
| D8 | D7 with the shape at every arc edge, through every training point (adopted) | | | at 5 % past the interval: set 30, 6 of 13 past, worst −26.6 %; trained on set 38's 200 samples a kind, 3 of 13, worst +8.5 % |

- A scale trained at tt carries a fixed error of its own to sf, and it differs from arc edge to arc edge. The spread of ln(measured over predicted) at sf less that at tt, taken over the eight points of each arc edge, ranges from −0.26 (nor2b_1 B_N@A0 rising) to +0.38 (nand3_1 A@B1C1 rising and nor2b_1 B_N@A0 falling) with a standard deviation of 0.15 over the 42 arc edges, so D2 misses sf on whole arc edges (xor2_1 A@B1 falling +36 % to +44 % at six of its eight points).
- Within one corner the edge model's predictor follows the measured delay spread over the table. Trained on set 15's own three training kinds, its other five points have a q90 error of 13 %.
- D4 lost that to the draw. Its ten sf samples happened to have 0.51 to 0.70 of the spread of the 40-sample scan on a21oi_2 and nand3_1 at every kind, because the three kinds and every cell shared the same ten draws. D5 gives every kind its own stream, and D7 every cell its own seed.
- Set 24 was judged under D2, D4, D5 and D6, so it is a development set, and its pairs were chosen by kind after the scans had been seen. The held-out sets of D7 are drawn by a rule and a seed fixed before they ran.
- D6 fitted the training points without the corner's correction and wrote the tables with it, and the correction moves with VT0 through its bend coordinate. D7 fits on the predictor that the tables use.
- Set 16 puts D5's typ figures at q90 38 % on delay, and the delay of mux2_1 changes its mix of stages over the table at 1.20 V. The budget holds no typ set of its own.
- No slew model that we tried came within 35 % where the output follows its input: the stage model's VT0 sensitivity, the edge model's, the load elasticity of the nominal table and a floor weighted by its slew elasticity all left between 32 of 210 (trained on set 15's own training kinds) and 194 of 336 (D1) slew figures past 35 %.

Set 17 put 30 of D7's 420 delay figures past 35 % before the shape was added. They clustered on a few arc edges, as the scan's shared draws make them, and set 18 measured the ten worst again with 200 samples. Nine were within 35 % (xor2_1 A@B1 falling at the drive point −3.4 % where set 17 had +48 %), and one was a miss: xor2_1 A@B1 rising at the fast point, +44.9 %. That is a training kind, where the pooled scale missed its own training point by +48 %, and xor2_1 B@A1 rising did the same by +45 %. The shape along the load brings xor2_1 A@B1 rising at the fast point to −2.3 % on set 18, and the two XOR arc edges stand in the held-out set as review pairs at the drive point. The worst delay of set 18 under D7 is −34.1 % (nor2b_1 B_N@A0 falling at the light point), 0.9 points inside the bound. Set 17 still has 31 delay figures past 35 %, none of them confirmed by set 18.

Training noise decides the result at the 5 % bound. A spread over 20 samples has a standard error of about 16 % for normal draws, and more for the heavy tails below 1 V. xor2_1 B@A0 falling at the slow kind gave 0.058 over training set 34's 20 samples, and 0.092 and 0.096 over the 200 of development sets 36 and 38 at the same point. The shape passes such an error on to every point near its training point. Set 36 ran xor2_1 A@B0 and B@A0 falling and mux2_1 A0@A11S0 rising at the slow, slow_light and slow_light_a0 points, and set 38 the three training kinds of all 42 arc edges, each with 200 samples. Trained on set 38, D8 puts 3 of set 30's 13 delay pairs past the bound (worst +8.5 %, inv_8 A rising at the slow_light point) and 1 of set 37's (+5.1 %, the same pair), where set 34's 20 samples a kind leave 6 and 7. The set 37 figure is a probe taken after the gate had judged the set, never a gate. The model form thus carries up to about 9 % past the interval, and the CI's 20 samples a kind carry the rest. Set 38 took 109 core-minutes of ngspice on the slower host against a Monte Carlo line of 25 (`doc/budget.md`), so the CI profile writes no LVF (`flow:sigma:ci/sf_0p40V_m40C`). The release profile trains 200 samples a kind.

### Held-out result

Set 37 was fixed with D8 and its pairs and first ran on the CI build of commit cdfee90. Since commit 316791c its runs at sf_0p40V_m40C are driven by the inv_8 chain's input edge like every other run there, and the figures below are from the CI build of commit dd1e72d. The pairs come from `draw_pairs` (seed 25027 in `flow.toml`): one a cell, the held-out kinds in turn over the cells, each arc edge drawn among the cell's edges of one output edge, a falling output at the kind with the fastest input (drive) and a rising one at every other kind, where a rising slew at sf follows its input. The review pairs are the two XOR arc edges of set 18 at the drive point and the five misses of an independent survey of the tables' edges at sf_0p40V_m40C, at the slow_light, slow_light_a0 and fast_light points. Every cell and every held-out kind are in the set, with a rising output at every kind but drive. The model's sigma is σ/μ times the corner's nominal run at the point. The error is the model's sigma over the Monte Carlo sigma less one, and the error judged is the least one within the 95 % interval.

| arc edge at sf_0p40V_m40C | point | figure | measured σ/μ | Monte Carlo σ, 95 % interval (ns) | model σ (ns) | error | judged | mean shift | skew of ln |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| a21oi_2 B1@A10A20 fall | drive | delay | 0.299 | 173.3 (149.9 to 195.1) | 138.6 | −20.0 % | −7.6 % | +3.0 % | +0.22 |
| | fast_light | delay | 0.183 | 12.43 (10.76 to 14) | 11.01 | −11.4 % | 0.0 % | +1.8 % | +0.52 |
| inv_8 A rise | middle | delay | 0.022 | 4.525 (4.103 to 4.913) | 5.289 | +16.9 % | +7.7 % | −0.5 % | −0.01 |
| | slow_light | delay | 0.128 | 22.97 (20.78 to 24.94) | 23.43 | +2.0 % | 0.0 % | −2.1 % | −0.27 |
| mux2_1 A0@A11S0 rise | slow_light_a0 | delay | 0.078 | 121.7 (109.7 to 134) | 101.7 | −16.4 % | −7.4 % | +1.0 % | +0.16 |
| mux2_1 A1@A00S1 rise | switching | delay | 0.101 | 109.7 (98.13 to 119.9) | 93.49 | −14.8 % | −4.7 % | +2.7 % | +0.24 |
| nand3_1 A@B1C1 rise | light | delay | 0.045 | 2.1 (1.927 to 2.264) | 2.041 | −2.8 % | 0.0 % | +0.3 % | +0.07 |
| nor2b_1 A@B_N1 rise | heavy | delay | 0.044 | 47.72 (43.1 to 52.46) | 36.89 | −22.7 % | −14.4 % | +0.1 % | −0.10 |
| xor2_1 A@B0 fall | slow_light | delay | 0.088 | 88.33 (80.7 to 95.51) | 61.45 | −30.4 % | −23.9 % | +0.4 % | −0.17 |
| xor2_1 A@B1 rise | drive | delay | 0.092 | 19.61 (17.68 to 21.39) | 21.58 | +10.0 % | +0.9 % | +2.5 % | −0.26 |
| xor2_1 B@A0 fall | drive | delay | 0.454 | 577.9 (492.4 to 654.5) | 523.1 | −9.5 % | 0.0 % | +17.2 % | +0.15 |
| | slow_light | delay | 0.088 | 80.67 (71.94 to 89.16) | 54.07 | −33.0 % | −24.8 % | −0.4 % | −0.07 |
| xor2_1 B@A1 rise | drive | delay | 0.094 | 19.68 (17.77 to 21.48) | 17.06 | −13.3 % | −4.0 % | +2.0 % | −0.24 |

6 of the 13 delay pairs miss the 5 % bound, the worst xor2_1 B@A0 falling at the slow_light point (−24.8 % past its interval, −33.0 % against the sample sigma), so sf_0p40V_m40C is written without LVF and the pending list names the six pairs. The model's sigma is too small at 5 of the 6. 8 of the 13 slew figures miss as well, the worst at the same pair (−40.2 %), and `doc/sigma.md` gives them. The a21oi_2 B1@A10A20 delay pair at the fast_light point passes (−11.4 % against the sample sigma, within its interval) where the survey measured −23.6 % (−11.1 % past its interval). On straight ramps the Monte Carlo sigma there was 10.5 ns over the 200 samples of development set 30 and 12.45 ns over set 37's (CI build of commit cdfee90), against the survey's 13.9 ns, so that pair's spread moves with the draw by more than its interval allows.

The mean shift is the sample mean over the corner's own nominal run at the same point, less one, with a standard error of σ/μ/√200, at most 3.2 % here. The skewness of ln(figure) has a standard error of 0.17 at 200 samples for normal draws. Both are significant on some pairs (xor2_1 B@A0's falling delay mean is 17.2 % above the nominal run at the drive point with a standard error of 3.2 %, and the skew of its falling slew at the slow_light point is +1.19), and LVF can hold them as `ocv_mean_shift_*` and `ocv_skewness_*`. They are not written, because no gate of their own judges them yet (`flow:sigma:ci/moments`).

Earlier held-out sets ran once each under D7 and are development sets now:

| set | pairs | training | delay figures past 35 % | worst delay | slew figures past 35 % |
| --- | --- | --- | ---: | --- | ---: |
| 27 | three drawn a cell and the two review pairs (20) | set 34, 20 samples a kind | 0 of 20 | −28.8 %, mux2_1 A0@A10S0 rising at the middle point | 7 of 20 |
| 28 | two drawn a cell and the review pair the draw lacked (13) | set 34 | 0 of 13 | +17.0 %, a21oi_2 B1@A10A20 rising at the drive point | 4 of 13 |
| 29 | the 8 pairs of set 30's rule | set 35, 16 samples a kind | 0 of 8 | −29.3 %, inv_8 A rising at the middle point | 3 of 8 |
| 30 | 6 drawn and 2 review pairs, then the 5 review pairs of the survey (13) | set 34 | 0 of 8 | −25.6 %, mux2_1 A1@A00S1 rising at the switching point | 3 of 8 |

Set 30 was then judged at the 5 % bound with the survey's pairs while D8 was chosen, which makes it a development set. Set 35's 16 samples a kind let training noise reshape the falling delays of nand3_1 B and C, which then missed the 40-sample scans by up to +112 % at 0.5 τ into 1 fF (44 of set 17's 420 delay figures past 35 % against D7's 31 at 20 samples), so the flow went back to set 34.

### Hand cross-checks

`tests/test_sigma_cross.py` holds two. The first runs 50 samples of inv_8 falling at tt, 0.40 V, −40 °C with a 10 ns input into 300 fF, where the NMOS drive sets the delay, and a PSP sweep of one NMOS finger. gm/ID at VGS = VDS = 0.40 V is 32.4 /V and σ(VT0) of the eight fingers is 4.45 mV, so σ(VT0)·gm/ID is 0.144. The delay's s is 0.122, a ratio of 0.85, within the factor of 1.5.

The second compares σ of the delay at a slow edge with σ(VM)/(dVin/dt), where VM is the input voltage at which the output crosses VDD/2 in a DC sweep run in the same deck ahead of the transient, so under the same draw (the transient of seed 91000 gives the same tin and tout with and without the sweep). The two slews below run in one deck a sample after its one sweep. It was first run at 60 τ into 1 fF, the slowest index point, where the ratio is 1.92: the output still lags its DC curve by about 80 mV of input, where the PMOS is already off, and σ(delay) follows the NMOS VT0 alone (σ(delay)·dVin/dt = 4.47 mV against σ(VT0) = 4.45 mV). That case stays in as a listed miss (`flow:case:25.5`). A sweep of the slew on the same 50 seeds gave 1.73 at 200 τ, 1.47 at 600 τ, 1.36 at 1000 τ and 1.25 at 2000 τ, and the passing check was then placed at 52 µs (about 2000 τ), beyond the table: σ(delay) = 628 ns against σ(VM)/(dVin/dt) = 504 ns (σ(VM) = 2.33 mV). Every sample's delay exceeds (VM − VDD/2)/(dVin/dt), so the output lags its DC curve, which a swapped edge would not.

### LVF tables

Every timing arc of a library whose corner has sigma carries `ocv_sigma_cell_rise` and `ocv_sigma_cell_fall` with `sigma_type : early_and_late` on its nominal table's index, holding σ at every index point. A library of any other corner carries no sigma table. An unconditional arc takes at each index point the greatest sigma of its states, which may belong to another state than its greatest delay, so it errs on the side of more sigma. `egret check` confirms the tables and runs `sta/report_sigma.tcl` with `sta_pocv_mode normal` on three arcs of each library with sigma: inv_8 A→Y, xor2_1 A→X when B and xor2_1 A→X without a condition. OpenSTA 3.1 prints every arc set between the two pins and no `when`, so an arc is matched by its timing sense, which is unique among them (negative_unate, positive_unate and non_unate). Its delay and early and late delay sigma at one index point and at the middle of the last interval in both axes must equal the file to single precision (the interpolated ones to 10⁻⁵). OpenSTA reads a library with delay sigma alone without a warning and reports no slew sigma.

No library of the CI build carries LVF, because held-out delay pairs of sf_0p40V_m40C miss the bound (`flow:sigma:ci/sf_0p40V_m40C`).

![sigma/mu of delay and slew at every Monte Carlo point against IC](figures/sigma_ic.png)

## Yosys mapping

`egret check` maps `synth/small_design.v` (a 4-bit comparator with equal and greater outputs and a parity tree over both operands) onto every written library with `abc -liberty LIB -script synth/map.abc`, where the script runs ABC's classic mapper (`strash`, `map`, `topo`). Yosys's own script ends in `&nf`, which crashes on these six cells (ABC status B), because they hold no 2-input gate and no buffer. The mapped netlist is then proved equal to the source with `equiv_make`, `equiv_simple` and `equiv_status -assert`, with the cells modelled from the kit's own `sg13g2_stdcell_typ_1p20V_25C.lib` and not from the library under test, so that a wrong `function` in our library fails the proof instead of agreeing with itself. A library without sg13g2_nor2b_1 cannot map the design (ABC cannot match both phases of an AIG node). At typ_1p20V_25C the design maps onto 30 cells (a21oi_2 6, inv_8 9, nand3_1 1, nor2b_1 7, xor2_1 7) and is proved.

## Timed paths

Each path of `paths/` is a structural Verilog netlist with its SDC. The switching input is port `in`, the path ends at port `out`, and the side inputs sit on the ports `tie_hi` and `tie_lo`, which the SDC holds at 1 and 0 with `set_case_analysis`, so that OpenSTA takes the conditional arcs whose `when` holds.

| path | stages, as pin and side state |
| --- | --- |
| p5 | inv_8 A, nand3_1 A@B1C1, nor2b_1 A@B_N1, a21oi_2 A1@A21B10, xor2_1 A@B0 |
| p6 | nand3_1 B@A1C1, a21oi_2 B1@A10A21, mux2_1 A0@A11S0, xor2_1 B@A1, nor2b_1 B_N@A0, inv_8 A |
| p8 | xor2_1 A@B1, mux2_1 S@A00A11, nand3_1 C@A1B1, inv_8 A, a21oi_2 A2@A11B10, nor2b_1 A@B_N1, mux2_1 A1@A00S1, xor2_1 B@A0 |
| r2 | nand3_1 A@B1C1, xor2_1 A@B0, inv_8 A, xor2_1 B@A0, xor2_1 A@B1 |
| s6 | xor2_1 A@B0, xor2_1 B@A0, nand3_1 B@A1C1, a21oi_2 A2@A11B10, nor2b_1 A@B_N1 |
| x4 | a21oi_2 B1@A10A20 and nand3_1 B@A1C1, four times |
| x1 | inv_8 A and nand3_1 A@B1C1, three times |
| x5 | nand3_1 B@A1C1 and a21oi_2 B1@A10A20, four times |
| x1e | inv_8 A and nand3_1 A@B1C1, four times |
| x1f | nand3_1 A@B1C1 and inv_8 A, four times |

In p8 the inv_8 output also drives a nand3_1 and an xor2_1 whose outputs go to the ports `side1` and `side2`. `egret paths` traces each netlist from `in` to `out` through the arcs of `arcs.json` and refuses a side input that no case analysis holds or a state that no arc sensitises. Every sink of a signal net is reached by its own 100 µm of Metal2, with 2.53519 Ω and 0.169121 fF a micron from the Metal2 row of the layer RC table of the ihp-sg13g2 platform in OpenROAD-flow-scripts (a copy is in `tests/fixtures/`). Each wire is four π sections, written as SPEF for OpenSTA and placed as the same resistors and capacitors in the ngspice top level, which is generated from the same netlist with the extracted cells of the libraries. The input is the library's own input edge (Input edge, above) of 2 τ of the corner (20 to 80 %), a straight ramp at typ_1p20V_25C, and each output port carries 10 fF, both as the SDC states them.

`sta/time_path.tcl` reads the Liberty, the netlist, the SDC and the SPEF, and prints the arrival at every pin of the rising and the falling launch with the pin's slews. It writes SDF, and a second OpenSTA run times the path from the SDF alone, which must give the same arrival at `out` within 20 fs. Any warning or error from OpenSTA fails the step. OpenSTA 3.1 writes every arc of a pin to SDF, and without a condition the conditional arcs overwrite one another on reading back, which moves the arrival of p6 (`test_sdf_without_conditions_moves_the_arrival`), so the writer gives each conditional arc an `sdf_cond` beside its `when`. ngspice runs both launches in one deck, each on at most 2000 steps, and measures the 50 % crossing and the 20 to 80 % slew at every pin of the path. Against 4000 steps no path delay of the CI build moved by more than 0.002 % and no stage delay by more than 0.33 %, but a first stage at sf_0p40V_m40C whose edge spans few steps of the long window measures its slew up to 3.6 % differently (x1, 22.4 ns), so stage slews there carry that resolution. The window is three OpenSTA path delays after the input edge, stretched fourfold up to three times when a crossing is missing or the output has not settled.

The gate is 10 % of the path delay, for each path, launch and written corner, except on the class of chains in which an inv_8 and a cell of drive 1 alternate, at least two of each (x1, x1e and x1f), whose bound is 20 %. `path_class` names the class from a path's stages alone, and `paths.csv` carries each row's class and bound. A path whose cell or conditional arc is out of a corner's library is not timed there, and its pending row must name the part's row. A written corner where a path cannot be timed fails the step. Stage errors compare OpenSTA's arrival at each cell output with the ngspice crossing at the same node. They are reported and not gated.

OpenSTA 3.1 takes a pin's delay from the arc whose `when` holds, but its output slew from the greatest of all arcs into the pin. The arcs whose `when` is false count, and so do the arcs from the held side inputs, at the zero slew of a held port (`tests/test_sta_conditional.py`). Below 1 V those arcs can be several times slower than the active one. `sta/time_path.tcl` therefore sources `sta/case_analysis.tcl` after the SDC and runs `disable_constant_arcs`, which disables with `set_disable_timing` every arc that case analysis has already disabled by constant, so that each slew follows the active arc and no delay moves. The README states the same for a user. `egret paths` refuses a run that reports no disabled arc on a path with held side inputs, and `doc/paths.md` sets each stage's slew in OpenSTA against the active arc's and the greatest of all arcs from our tables, with what the greatest would cost the next stage. At both 0.40 V corners OpenSTA's slew equals the active arc's, and at typ_1p20V_25C it lies 0.3 % to 3.5 % below it, where OpenSTA drives the wire's effective capacitance. `sta/time_path.tcl` leaves `sta_cond_default_arcs_enabled` at 1, because at 0 OpenSTA finds no path through p5 or p8.

r2 and s6 put several xor2_1 stages with a held side input in a row, where the greatest slew of all arcs is up to 2.6 times the active arc's at 0.40 V. x4, x5, x1, x1e and x1f are chains of inverting stages, in which every stage after the first is driven by another cell's edge and every stage but the last drives another cell's pin.

In the chains of inv_8 and nand3_1 A a weak cell drives an input that takes most of its charge late, as the inv_8's output swings and its Miller charge comes back through the gate. That holds back the edge at the inv_8's input, which the tables' ideal source leaves out (Input edge, above), so the inv_8 stage itself is timed fast, and the driving stage's error depends on how much of the late charge the pin capacitance carries. Between the charge between the slew thresholds and the charge between the pin's settled states, x1f's error at ss_0p40V_m40C moves by 10.0 points on each launch (OpenSTA re-timed with each, on the build of commit 8733f09). The kit's own libraries miss this class too. Timed by the same recipe against ngspice at their own corners with a straight ramp of 2 τ (`make kit-paths`, `doc/kit_paths.md`, commit 90f78e0), they time x1f's rising launch 11.71 % late at fast_1p32V_m40C and the other launches of the class within +9.20 % (x1e falling there), and every path outside it within +8.60 % (r2 rising there), all late. This is the measured reason for the class's wider bound, which is the most the specification allows for a class. The kit's paths are not timed in CI.

In the CI-profile build of commit f51e21e (`doc/paths.md`) every path and launch is within its bound at every corner. Outside the class the worst launches are −3.99 % and +2.98 % at typ_1p20V_25C (x4 rising and p6 falling launch, strong inversion), −3.50 % and +9.44 % at ss_0p40V_m40C (x5 falling and rising, weak) and −1.99 % and +5.72 % at sf_0p40V_m40C (r2 falling and x5 rising). The margin of x5's rising launch at ss is thin, on the late side. On the class the launches lie between +5.22 % and +8.92 % at typ_1p20V_25C, −1.62 % and +12.16 % at ss_0p40V_m40C (x1e rising and x1f rising) and −5.01 % and +9.41 % at sf_0p40V_m40C (x1f falling and rising), so two launches at ss, x1f rising and x1e falling (+10.01 %), are past 10 %, both late. Stage by stage the errors are larger. The median cell delay error is −3.0 % at typ (strong), +1.6 % at ss (weak), and at sf +0.2 % on moderate and +1.7 % on weak stages, with worst cases of +19.7 %, +20.9 % and +22.9 %, each a nand3_1 stage. The inv_8 stages after the first, driven by another cell's edge, are timed −9.7 % to −2.7 % at typ, −6.0 % to +11.0 % at ss and −17.4 % to −1.8 % at sf.

## Unseen points and the corner left out

The gate judges three sets of points per arc edge and corner, none of which enters a fit:

| set | points | placed |
| --- | --- | --- |
| random | 12 | a NumPy generator seeded with 7331, the corner and the edge, uniform on the log scales of the table range |
| range | 4 | the corners of the table range, (0.5 τ, 1 fF), (0.5 τ, 300 fF), (60 τ, 1 fF) and (60 τ, 300 fF) |
| review | as listed | `tests/cases/review_points.csv`, matched by corner, cell, pin and output edge, single points and lines |

Twelve random points find a miss that covers 22.1 % of a table (on its log scales) with a probability of 95 %, since 1 − (1 − 0.221)¹² = 0.95. Eight points, the count up to commit ab6bcef, needed 31 % for the same, and found a miss covering a tenth of a table with a probability of 57 %. We first took 16 points (17.1 %), and the budget brought them back to 12 (`doc/budget.md`). A narrow miss along the slew bend covers less than that, so the review points add 42 lines of twelve points each across the bend, at both 0.40 V corners, for the cells with an internal stage: mux2_1 A0, A1 and S rising, xor2_1 A rising and falling and B rising, and nor2b_1 B_N rising, the edges that fresh draws found out. Each line holds one load (1.3 fF, 10 fF or 35 fF) and runs over the whole slew range of the table, 0.5 τ to 60 τ on a log scale, because the bend of mux2_1 lies between 20 τ and 60 τ at small loads and sf misses of xor2_1 lay below 2.5 τ. Line points give their slew in τ (`slew_tau`), so their ends fall on the table's edges exactly whatever τ a host measures, where a slew in ns a few ppm inside the edge would stop the plan on a host whose τ came out a few ppm smaller. A review point is matched by pin, so a line covers every side state of its pin. Three single points hold the misses of the third review at a named point (ss mux2_1 A1 rising at 1277 ns and 1.3 fF and at 1016 ns and 1 fF, sf xor2_1 B rising at 39 ns and 25 fF).

The Liberty writer and `egret check` interpolate each table bilinearly at these points and require every delay and slew within 5 % or 2 ps of ngspice, whichever is larger. `egret check` also compares each written unconditional arc at the four range corners, where every state of its pin is measured, with the greatest delay and the greatest slew over the states, so the gate covers all 54 arc edges written. `egret check` reads the written Liberty back for this, and it also fails when a gate point lies within 0.002 of a training point of the same condition, process point and arc edge, measured on the table range with both log axes scaled to 1. Training points are placed first and never move, because they depend only on the seeds, the counts and τ. The gate plan is placed after them and keeps twice the check's distance from every training point of its group. A random point that close is replaced by the next draw of its own stream, and a review point moves along its line of constant load, 0.2 % of the slew axis at a time, to the nearest slew that is clear. A range corner cannot move, so a training point that close to one stops the plan. Growing the random set or the review lines therefore never changes what is trained (`test_random_point_within_twice_the_distance_is_redrawn`, `test_review_point_moves_along_its_line_just_past_twice_the_distance`). The random set of a group is the head of its stream until a redraw, so the 12 points hold the 8 of earlier builds where none was redrawn. The CI build of commit 39ab198 redrew 5 of its 1512 random points and moved none of its 949 review points (one a side state). Up to commit ab6bcef training dropped Sobol points near a gate point instead, so every growth of the gate set changed the training set. Review points must name a corner of the specification and a cell of the flow and lie inside their corner's table range, or every step that reads them stops. `egret check` also compares `excluded.csv` with the judged figures in `build/lib/heldout_errors.csv`, so an arc edge that missed and is not listed, or one listed that did not miss, fails it.

A corner is written whole or not at all. OpenSTA 3.1 drops every path through a pin that has no timing arc and prints no warning (`tests/test_sta_missing_arc.py` keeps this on record), so a library with one arc left out would time a netlist cleanly with paths missing. A library with a cell left out cannot time any of the planned paths or map the small design, because each needs five of the six cells. When any arc edge misses, `build/lib/excluded.csv` names the corner with its worst miss and every arc edge that missed with its own, no library is written, and the sign-off configuration lists the corner without a `lib`. `egret check` compares these rows with `signoff/pending` edge by edge in both directions, so a new miss at a corner that is already out still fails it, and it requires the configuration's libraries to be exactly the ones written.

| corner | region of the turned-on device | written | worst delay | worst slew | arc edges that missed |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | strong | yes | 1.17 % | 1.54 % | none |
| ss_0p40V_m40C | weak | yes | 1.36 % | 2.36 % | none |
| sf_0p40V_m40C | weak (fall), moderate (rise) | yes | 2.93 % | 2.04 % | none |

The worst figures are over all three sets, from the CI build of commit dd1e72d, whose 0.40 V corners run on the inv_8 chain's input edge. The judged ratio closest to the bound is 0.586 (sf_0p40V_m40C, xor2_1 A@B1 falling delay on the review line at 1.3 fF and 4.41 τ, 2.93 %), and ss has 0.473 (mux2_1 S@A00A11 rising slew on the review line at 10 fF and 60 τ, 2.36 %). The CI build of commit c6cfd0a, before the bend coordinate and the denser corner design, passed its smaller gate set at 1.29 / 2.47 %, 1.07 / 4.52 % and 1.20 / 4.53 %, while fresh draws found it out at both 0.40 V corners (Corner runs, below). With the 64-point design alone (D64) typ_1p20V_25C was written at 4.35 % and 3.48 %, and ss and sf were left out with 19 and 41 arc edges missed. With active learning (commit c1ee5be) the figures were 1.78 % and 2.51 % at typ, 3.61 % and 5.89 % at ss with 5 rising slews out, and 9.15 % and 16.78 % at sf with 21 arc edges out.

## What the EKV features carry

`egret transfer` judges the gate set of every corner three ways: the global model alone, the corrected model point by point, and the written tables (`build/reports/transfer.md`). The global model answers at every process point through the EKV features alone, and at sf it has seen no run of a slow NMOS paired with a fast PMOS. Figures from the CI build of commit 39ab198 (28 global points, 4 + 48 or 4 + 96 corner points), worst delay and slew and the median over every delay and slew at the 672 to 1147 gate points of a corner:

| corner | trained globally | global model alone | written tables |
| --- | --- | --- | --- |
| typ_1p20V_25C | tt among 27 process points | 26 of 42 arc edges out, 36.38 / 24.50 %, median 0.59 % | 1.17 / 1.57 %, median 0.11 % |
| ss_0p40V_m40C | ss among 27 process points | 36 of 42 out, 20.63 / 60.65 %, median 1.34 % | 1.02 / 3.99 %, median 0.06 % |
| sf_0p40V_m40C | no | 42 of 42 out, 58.64 / 104.84 %, median 2.68 % | 1.44 / 3.76 %, median 0.12 % |

With 28 global points the EKV features place most points well (medians of 0.6 % to 2.7 %), but every corner has arc edges whose worst points, mostly at the range corners, miss by tens of percent, trained process point or not. At 64 points (D64) the global model alone wrote typ_1p20V_25C (4.35 / 3.48 %) and missed 19 arc edges at ss and 41 at sf. The transfer to sf is therefore no worse than the interpolation to ss at the same count, and neither reaches the 5 % bound without the corner's own runs, which every written corner now has.

## Reproducibility

Two hosts must write the same libraries. The ngspice runs already agree, so every decision that the flow takes from a fitted value has to be kept off rounding, because BLAS kernels, and NumPy's exp and log on AVX-512 hosts, round differently from one CPU to the next.

| decision | taken from | kept off rounding by |
| --- | --- | --- |
| training points | Sobol seed, count and τ | nothing fitted enters |
| gate points redrawn or moved | distance to the planned training points | nothing fitted enters |
| correction inputs | the EKV stage model's slew and RC time | C library's log, and a moved input moves a prediction by rounding only |
| hyperparameters of each fit | TNC on our likelihood | no BLAS, exp and log from the C library, so the same bits under every kernel (`test_fit_gives_the_same_bits_on_every_host`) |
| slew estimate a, b and p | TNC on our misfit | the same |
| hyperparameters of each correction | TNC on the residual of the global model's mean at the corner runs | that mean formed without BLAS and with the C library's exp (`portable_mean`), from hyperparameters taken with the C library's exp (`test_portable_mean_is_scikit_learns_and_the_same_bits_on_every_host`) |
| index points | the regression against bilinear interpolation at cell midpoints | a prediction moves by rounding only, and `grids.csv` keeps the least relative gap of any decision from its threshold (`decision_margin`) |
| arc edges left out, corner written | judged ratio against 1 | the same predictions, read from the written tables |

In the CI build of commit 39ab198 the least decision margin of any table is 3.3·10⁻⁵ (ss_0p40V_m40C, inv_8 A rising delay), and the judged ratio closest to the bound is 0.799 (ss_0p40V_m40C, mux2_1 A1@A00S1 rising slew, 3.99 %). A prediction moves between hosts by the rounding of scikit-learn's conditioning and prediction, about 10⁻¹⁵ of its value, so no decision of this build is within reach of it.

A correction's fit reads the global model's prediction at the corner runs. With scikit-learn's own predict there, a refit of the same runs under the Sandybridge kernel moved the correction targets by up to 1.7·10⁻¹² and every one of the 378 corrections to another optimum (length scales by up to 24 %), and all three libraries differed. The targets now subtract the global mean formed without BLAS (`portable_mean`), and a refit of the models and Liberty from the same runs under Haswell and under Sandybridge, 2026-12-20, wrote byte for byte the same 84 model files, `grids.csv`, `heldout_errors.csv`, `excluded.csv` and three libraries. That check shared its ngspice runs, which the two-kernel build below had shown to agree. We repeated it on the CI builds of commits bdfe6d7, 8472094, 1404c7e and 39ab198, with the bend coordinate as the corrections' third input, 2026-12-21: a refit of both conditions and the Liberty under Sandybridge wrote the same 84 model files and three libraries byte for byte as the build under the host's own Haswell kernels.

We built the CI profile twice on the AMD EPYC development host, 2026-12-20, from the sources of commit be51b38, each in its own clone with its own ngspice runs. The host's OpenBLAS picks its Haswell kernels itself, so a build forced to Haswell would equal the plain one, and the second build was forced to Sandybridge (`OPENBLAS_CORETYPE=Sandybridge` in that one command only). Both builds wrote byte for byte the same `points.csv`, `speeds.csv`, `sweeps.csv`, `ekv.csv`, `playback.csv`, `train.csv`, `heldout.csv`, `heldout_errors.csv`, `grids.csv`, `excluded.csv`, model files, typ_1p20V_25C library and path reports. No ngspice figure differed, and the largest difference in every file is zero.

Two runs show what this replaced, each against the same kernel pair:

- The active-learning flow of commit c1ee5be forced to Sandybridge picked other points in 98 rows of `points.csv`. Its `egret check` failed on the exclusions with the figures that the failing SkylakeX host had shown (ss_0p40V_m40C worst 5.99 % against the listed 5.89 %, nand3_1 C@A1B1 falling at sf 5.27 % against 6.04 %, xor2_1 A@B0 falling at sf 8.40 % against 7.94 %), and its typ library had three lines fewer.
- The 64-point fixed design fitted by scikit-learn's L-BFGS-B, run to a projected gradient of 10⁻⁹ (D64a below), reached another local optimum in 15 of its 252 fits. The held-out errors moved by up to 1.11 points (ss_0p40V_m40C, a21oi_2 A1@A21B10 falling), tables gained or lost up to 3 index points, and the typ library had 4 lines more. A fixed design alone is therefore not enough, and the fit itself must not round differently.

A pending row names the error that `egret check` measured, to two decimals as `excluded.csv` rounds it. The row must agree with the measured figure to one unit of the last printed digit (0.01 %), and `egret check` fails a row two units off or printed to other than two decimals.

We had no AVX-512 host. There NumPy's vectorised exp and log take SVML, which we kept out of every value that a fit reads. scikit-learn's kernel still uses them in the final conditioning and the predictions, and that moves a table value by rounding only.

## Where the error came from

`egret cause --condition 0p40V_m40C` splits the error at every gate point into the regression's error against ngspice, the physical estimate's own error on the fitted quantity (for delay the time from the start of the ramp to the output's 50 % point), the point's distance from the nearest training point in the model's unit-scaled features, and z, the regression's miss over its own predictive sigma. We ran it on a CI build of the first slice's method (commit 690b670, training box equal to the table range) judged on the new gate set, at 0.40 V, −40 °C:

| corner | set | figure | worst error | estimate's error there | z there | distance there | median distance |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_0p40V_m40C | random | delay | +1.5 % | −38 % | −0.4 | 0.14 | 0.09 |
| ss_0p40V_m40C | range | delay | −3.1 % | −21 % | +3.3 | 0.10 | 0.10 |
| ss_0p40V_m40C | range | slew | +11.0 % | +26 % | −2.7 | 0.11 | 0.10 |
| ss_0p40V_m40C | review | slew | −6.8 % | −14 % | +4.3 | 0.08 | 0.06 |
| sf_0p40V_m40C | random | slew | +6.1 % | −4.7 % | −3.4 | 0.54 | 0.52 |
| sf_0p40V_m40C | range | delay | −11.1 % | −4.2 % | +0.8 | 0.54 | 0.52 |
| sf_0p40V_m40C | review | delay | −4.7 % | −20 % | +1.1 | 0.53 | 0.51 |

Two causes show. At ss, which is trained, the points lie inside the training cloud, but the misses at the range corners and review points are confident (|z| of 2.7 to 4.3). The range corners sat on the edge of the training box, where the fit has data on one side only. At sf every point is about 0.5 from the nearest training point, because no trained process point pairs a slow NMOS with a fast PMOS. The delay misses there are honest uncertainty (|z| ≈ 1) on top of a poor estimate, and the slew misses are confident bias. The midpoint-of-ramp delay estimate was up to 43 % off at these points, because at 0.40 V the output switches where the two devices balance and not at mid-swing.

### Six cells

The same split on the six-cell build, first with the two-cell method (estimate from the output stage alone, S0 in the tries below) and then with the chained estimate and active learning (S2), at 0.40 V, −40 °C:

| try | corner | set | figure | worst error | estimate's error there | z there | distance there |
| --- | --- | --- | --- | --- | --- | --- | --- |
| S0 | ss_0p40V_m40C | random | delay | −10.1 % | −11.5 % | +2.3 | 0.13 |
| S0 | ss_0p40V_m40C | random | slew | +22.7 % | +157 % | −2.6 | 0.12 |
| S0 | ss_0p40V_m40C | range | slew | −19.2 % | +356 % | +2.4 | 0.05 |
| S0 | sf_0p40V_m40C | random | slew | +97.0 % | +339 % | −6.0 | 0.56 |
| S2 | ss_0p40V_m40C | random | slew | −7.5 % | −13.2 % | +2.8 | 0.21 |
| S2 | ss_0p40V_m40C | range | slew | +5.6 % | +125 % | −1.2 | 0.06 |
| S2 | sf_0p40V_m40C | random | slew | −16.5 % | −61.5 % | +4.9 | 0.57 |
| S2 | sf_0p40V_m40C | range | delay | +9.2 % | +1.3 % | −1.5 | 0.59 |

The worst errors here are the regression's own, so they differ a little from the table figures above. With S0 the misses were the arc edges with internal stages, where the estimate treated the input as driving the output stage and was off by up to 87 % on delay and 949 % on slew. The regression could not learn a correction that large from the 15 or so training points that the ss corner gets per arc edge, because ss lies outside the statistical cloud, and its misses carried |z| of about 2.5. The stage chain brought every ss delay within 3.6 %. The rising slews of mux2_1 and xor2_1 at ss remain, at up to 5.9 % with the regression's spread at about 0.1 in ln(slew) there. They sit at 15 τ to 60 τ and small loads, where the output slew leaves its flat, RC-limited part (about 1.3 τ) and starts to follow the input, and the estimate's knee cannot hold that bend (in the S1 build its fitted p fell to the bound of 1 for 11 of the 12 mux2_1 arc edges). sf stays untrained, as the plan has it, and its slew misses are confident (|z| up to 5), which is transfer bias as in the two-cell build.

## Tries

Each try was measured on the whole gate set with the same seeds. T1 to T8, T10 to T12 and T13 refit the same training runs (T1's, or T12w's for T13), and the others ran their own. A figure with a star missed the bound, and a corner with a miss is left out. Figures are the worst delay and the worst slew error over the gate set.

| try | change | typ_1p20V_25C | ss_0p40V_m40C | sf_0p40V_m40C |
| --- | --- | --- | --- | --- |
| T0 | first slice's method | 6.35* / 3.33 | 3.11 / 10.95* | 11.06* / 6.05* |
| T1 | training box 0.4 τ to 75 τ, 0.8 fF to 375 fF | 2.49 / 2.23 | 1.67 / 5.93* | 11.34* / 5.68* |
| T2 | T1, delay estimate from the DC balance point alone | written | out, 5.93* slew | out, 25.1* delay |
| T3 | T1, ramp-model delay estimate | 1.61 / 2.23 | 1.69 / 5.93* | 2.38 / 5.68* |
| T4 | T3, ramp-model slew as the slew estimate | 1.61 / 2.09 | 1.69 / 7.21* | 2.38 / 9.11* |
| T5 | T3, slew knee of a·t_RC and b·s_ramp | 1.61 / 2.13 | 1.69 / 7.54* | 2.38 / 7.35* |
| T6 | T3, slew over RC time as the slew feature | 1.03 / 0.81 | 1.04 / 3.51 | 3.54 / 6.38* |
| T7 | T6, device turned off by its current at VDD/2 alone | written | written | out, 13.6* delay |
| T8 | T6, balance point as a feature | 1.03 / 0.81 | 1.04 / 3.36 | 8.82* / 5.23* |
| T10 | T6 with T5's slew knee | 1.03 / 1.04 | 1.04 / 4.40 | 3.54 / 6.30* |
| T11 | T6, length scales of the device features at least 0.5 | as T6 | as T6 | as T6 |
| T12 | T6, slew knee of a·s_ramp and b·slew | 1.03 / 1.32 | 1.04 / 1.86 | 3.57 / 5.03* |
| T6w | T6, warm-started active learning | 1.23 / 1.39 | 0.83 / 3.07 | 10.91* / 6.14* |
| T12w | T12, warm-started active learning (the two-cell method until the fixed design) | 1.35 / 1.04 | 0.94 / 2.82 | 9.15* / 5.72* |
| T13 | T12w, delay target linear over the ramp model's switching time | written | written | out, 12.4* delay |
| T9 | T6w, trained at all five corners (corner share 0.5) | 1.16 / 0.92 | 0.88 / 3.20 | 0.92 / 6.41* |
| T14 | T12w, trained at all five corners (corner share 0.5) | 0.99 / 1.45 | 0.88 / 4.83 | 0.89 / 8.07* |

The ramp model fixed the delay at every trained corner and the slew-over-RC feature fixed the slew at ss. T11 gave T6's figures to the last digit, so that bound never acted. sf did not pass in any try. Its delay at the range corner (60 τ, 1 fF) is a small difference of two large times (120 ns against a 2.8 µs switching time for inv_8 rising), so an error of 0.4 % in the modelled switching time is 9 % of the delay. That one figure was 3.5 % with the picks of fully refitted active learning (T6, T12) and 9 % to 11 % with the picks of warm-started active learning (T6w, T12w), so the budget change moved it, and the transfer there rests on which points were trained. Training at sf and fs (T9, T14) brought the sf delay within 1 % but not the slew at the range corners, so the remaining sf misses are not transfer alone. We keep sf and fs untrained, as the plan has it, and sf_0p40V_m40C stands on the pending list with its misses.

### Six-cell tries

Each try ran the whole six-cell CI build (own training runs where its picks or points differ) unless it says offline. Offline tries refit the S1 or S2 training runs at 0.40 V, −40 °C for the arc edges that missed and compare the regression with the unseen points.

| try | change | typ_1p20V_25C | ss_0p40V_m40C | sf_0p40V_m40C |
| --- | --- | --- | --- | --- |
| S0 | T12w on six cells | written | out, 16 misses, 22.62 % slew | out, 26 misses, 96.95 % slew |
| S1 | S0, estimate chained through internal stages | written | out, 10 misses, 17.59 % slew | out, 24 misses, 32.54 % slew |
| S1a | S1, four active-learning rounds (160 points) | written | out, 11 misses, 14.23 % slew | out, 23 misses |
| S1b | S1, corner share 0.5 | written | out, 12 misses, 10.14 % slew | out, 24 misses |
| S1c | S1, slew at the output stage's gate in place of the input slew feature (offline) | | delay up to 80.7 % | delay up to 56.1 % |
| S1d | S1, that slew as a thirteenth feature (offline) | | slew up to 23.4 % | slew up to 45.5 % |
| S1e | S1, chain of stages integrated as EKV ODEs with the drain voltage in the current (offline, estimate alone) | | spread of ln(slew/estimate) 0.18 to 0.37 on five arc edges, no better than the knee's 0.18 to 0.36 | |
| S1f | S1, knee exponent allowed below 1, or a third knee term in the input slew (offline, estimate alone) | | no change in spread or in the worst ss residual | |
| S2 | S1, first-stage slew over RC as a thirteenth feature (adopted) | 1.78 / 2.51 | out, 5 misses, 3.61 / 5.89 | out, 21 misses, 9.15 / 16.78 |
| S2a | S2, four active-learning rounds | 1.29 / 2.64 | out, 5 misses, 3.46 / 7.98 | out, 16 misses, 11.87 / 16.61 |
| S2b | S2, corner share 0.5 | 2.06 / 2.72 | out, 3 misses, 2.15 / 9.06 | out, 22 misses, 9.36 / 28.90 |

Figures with a slash are the worst delay and the worst slew. S1c lost the input slew, which the first stage's delay needs, where the internal stage flattens the slew at the output stage's gate. More points (S1a, S2a) and more corner points (S1b, S2b) moved the misses between arc edges without bringing ss in, so we keep the plan's counts. The two-cell figures below come from the build of commit 8474be5.

The transfer to sf costs, at the gate set of this build, a worst delay error of 9.15 % against 0.89 % when sf is trained (T14), and a worst slew error of 5.72 % against 8.07 %, while ss, which is trained in both, stays at 0.94 % and 2.82 %.

### Fixed designs

These tries replace active learning with the first N points of the same Sobol sequence (seed 5107), so nothing is chosen from a fitted value. D144, D96 and D64a fitted with scikit-learn's optimiser run to a projected gradient of 10⁻⁹, D64 with the fit of the Regression section. Each ran the whole six-cell CI build on the AMD EPYC development host, 2026-12-20. Figures are the worst delay and slew over the gate set, and the fits' core-minutes with three or more builds sharing eight cores.

| try | training points per arc edge and condition | typ_1p20V_25C | ss_0p40V_m40C | sf_0p40V_m40C | fits |
| --- | --- | --- | --- | --- | --- |
| S2 | 96 Sobol and 48 active-learning picks (commit c1ee5be) | 1.78 / 2.51 | out, 5 misses, 3.61 / 5.89 | out, 21 misses, 9.15 / 16.78 | 12.9 |
| D144 | 144 Sobol | 1.61 / 1.48 | out, 5 misses, 4.41 / 6.16 | out, 25 misses, 10.02 / 16.66 | 37.4 |
| D96 | 96 Sobol | 2.95 / 2.10 | out, 10 misses, 7.96 / 10.26 | out, 28 misses, 15.09 / 22.26 | 16.6 |
| D64a | 64 Sobol | 4.35 / 3.48 | out, 19 misses, 13.02 / 20.42 | out, 41 misses, 29.74 / 53.79 | 7.4 |
| D64 | 64 Sobol, the fit that gives the same bits on every host (adopted) | 4.35 / 3.48 | out, 19 misses, 13.02 / 20.42 | out, 41 misses, 29.74 / 53.79 | 11.9 to 14.5 |

At the same count the fixed design comes close to active learning. It leaves 5 arc edges out at ss as active learning does, with a worst slew of 6.16 % against 5.89 %, does better at typ, and leaves 25 arc edges out at sf against 21. The count sets the cost, and 144 points no longer fit the CI budget on the slower host (their training runs and fits alone would take about 130 core-minutes there), so we take the plan's 64 global points, which leave room for the per-corner runs and the Monte Carlo. D64 and D64a give the same worst figures to the printed digit at every corner.

### Corner runs

These tries add the corner runs and corrections of the Regression section to the fixed design. Each ran the whole six-cell CI build on the AMD EPYC development host, 2026-12-20, and the figures are the worst delay and slew of the written tables over the gate set. The offline tries refit only the corrections on K1's runs and judge the corrected regression point by point at the same gate points, which the tables follow to within about 0.2 points.

| try | design | typ_1p20V_25C | ss_0p40V_m40C | sf_0p40V_m40C |
| --- | --- | --- | --- | --- |
| D64 | 64 global points, no corner runs | 4.35 / 3.48 | out, 19 misses, 13.02 / 20.42 | out, 41 misses, 29.74 / 53.79 |
| K1 | D64, 4 box corners and 48 Sobol corner points (seed 6101) | 1.15 / 1.29 | 1.38 / 3.95 | out, 3 misses, 2.67 / 7.27 |
| K1a | K1 without the box corners (offline) | 2.74 / 2.20 | 3 misses, 1.43 / 6.70 | 4 misses, 3.88 / 8.84 |
| K1b | K1 with 24 Sobol corner points (offline) | 1.88 / 3.62 | 1 miss, 1.42 / 9.59 | 7 misses, 1.96 / 7.85 |
| K1c | K1 with 32 Sobol corner points (offline) | 1.60 / 3.65 | 2 misses, 1.41 / 8.35 | 3 misses, 1.38 / 5.97 |
| K1d | K1, correction noise at most 10⁻³ or 10⁻⁴ of the variance (offline) | 0.81 / 2.87 | 1 miss, 1.43 / 5.33 to 5.46 | 4 misses, 2.69 / 7.40 |
| K1e | K1, least length scale 0.1 or 0.02 (offline) | 0.68 to 1.25 / 2.83 to 2.87 | 1.43 / 4.19 | 3 misses, 2.58 / 7.40 |
| K1f | K1, a third input, the log ratio of the slew estimate's two knee terms (offline) | 0.65 / 1.22 | 1.41 / 4.19 | 4 misses, 3.47 / 7.38 |
| K2 | K1 with 32 global points | 1.29 / 2.38 | 1.15 / 4.52 | out, 1 miss, 2.31 / 5.19 |
| K3 | K2 with the window guess scaled by each cell's own load | 1.29 / 2.47 | 1.07 / 4.52 | 1.20 / 4.53 |
| K3a | K3 with 64 global points | 1.09 / 2.87 | 1.00 / 3.93 | out, 1 miss, 1.48 / 7.38 |
| K4 | K3, internal stages in the guess and a 2 % settle band (adopted, commit c6cfd0a) | 1.29 / 2.47 | 1.07 / 4.52 | 1.20 / 4.53 |

K1's pointwise figures are 0.81 / 2.87 at typ, 1.43 / 4.19 at ss and 2.58 / 7.40 with 3 misses at sf, the baseline of the offline rows. The box corners did what the plan meant them to: without them the range corners were extrapolated again (K1a's worst sf slew is at (0.5 τ, 1 fF)). Fewer corner points lost arc edges at both corners. The kernel bounds did not matter, and the knee input did not help. The sf misses that K1 and K2 left were rising slews at sf, measured too long by the window of the old guess (Training runs), so part of each residual that the corrections chased was the measurement's own error. With K3's window every written corner passes.

Up to commit ab6bcef the gate set was 8 random points an arc edge and corner besides the range corners and review points, so we also judged K4, K3a and the fault build on fresh random draws of 8 points an arc edge and corner (`make score`, seeds 9001, 9002, 9151 and 4243, 2 to 4 points of each draw dropped as too near a training point). Arc edges out in the written tables, or in the corrected regression where the corner is not written:

| build | typ_1p20V_25C | ss_0p40V_m40C | sf_0p40V_m40C |
| --- | --- | --- | --- |
| K4, tables | 0, 0, 0, 0 | 2, 1, 3, 2 (worst 9.43 %) | 2, 0, 2, 3 (worst 8.33 %) |
| K4, corrected regression | 0, 0, 0, 0 | 2, 1, 3, 2 | 4, 0, 2, 4 |
| K3a, 64 global points (seeds 9001 and 9002 only) | 0, 0 | 0, 0 (worst 4.23 %) | 1, 1 (regression) |
| K4 with the slope-factor fault, corrected regression | | 7, 5, 3, 5 | 7, 5, 2, 3 |

Every arc edge that a draw found out in the tables was a slew of a cell with an internal stage, mux2_1 or xor2_1 rising or sf xor2_1 A@B1 falling at large slews, except two a21oi_2 rising slews at ss just past the bound (5.29 % and 5.05 %), and the misses repeated from draw to draw. 64 global points (K3a) carried ss through both of its draws but not sf, and they do not fit the budget. Samples drawn from a wider cloud, `.param num_sigmas=0.4` or `0.6` after the `mos_tt_stat` line, stopped the EKV fit at 0.40 V, −40 °C: a high-VT sample (stat02, NMOS 0.55 µm) reached only 6 and 18 sweep points in moderate inversion below VDD + 0.2 V, fewer than the 20 that the fit needs. A sweep that reaches further was not tried.

### Slew bend

To see the misses whole we ran a development scan on the K4 build (commit bb0931e): every arc edge at ss_0p40V_m40C and sf_0p40V_m40C on six lines of constant load (1, 3, 10, 30, 100 and 300 fF), each of 20 slews from 0.5 τ to 60 τ on a log scale, 10,080 points, and the same 5040 at typ_1p20V_25C. Its written tables left 10 arc edges out at ss (worst slew 9.39 %) and 14 at sf (11.08 %), all of them slews and all but four (a21oi_2 and nand3_1 rising at ss, a21oi_2 rising at sf) of cells with an internal stage. Along a line the error changed sign within a factor of two in slew, for example ss xor2_1 B@A1 rising at 1 fF went from −7.0 % at 4.8 τ to +9.1 % at 10 τ, and the place of that swing moved with the load (about 6 τ at 3 fF, 17 τ at 10 fF and 47 τ at 30 fF). There the estimate misses most. The slew estimate's second knee term came out at b = 0.0013 for this arc edge, so the estimate is the ramp model's slew alone, and that bends at 2.3 τ and reaches 2.3 times the measured slew at 60 τ and 1 fF, where ngspice stays on its RC floor up to 6 τ. The global target thus drops by 1.0 in ln over the bend at 1 fF and by 0.3 at 30 fF, along a line that runs diagonally in ln slew and ln load, and a correction whose kernel lies along those two axes smooths it over with 52 points.

The tries below refit only the corrections of the K4 build's global models on its own corner runs, plus 48 more points of the same corner Sobol sequence (indices 48 to 95) run at ss and sf for the tries that need them. They judge the corrected regression at the development scan and the gate set together. Figures out (a delay or slew of an arc edge) and the worst ratio to the bound:

| try | correction | ss_0p40V_m40C | sf_0p40V_m40C |
| --- | --- | --- | --- |
| B0 | K4: ln(slew/τ) and ln C_L, 48 Sobol points | 9 out, 2.03 | 15 out, 2.27 |
| B1 | bend coordinate in place of ln(slew/τ) | 18 out, 3.71 | 18 out, 14.0 |
| B2 | input slew over the output's RC time in place of ln(slew/τ) | 5 out, 1.79 | 8 out, 2.78 |
| B3 | ln(slew/τ), ln C_L and the bend coordinate | 4 out, 1.92 | 4 out, 1.84 |
| B3a | B3 with B2's coordinate as the third input | 4 out, 1.62 | 9 out, 1.66 |
| B4 | B0 with 96 Sobol points | 0 out, 0.93 | 3 out, 1.50 |
| B5 | B3 with 64 Sobol points | 3 out, 1.49 | 1 out, 1.04 |
| B6 | B3 with 80 Sobol points | 0 out, 0.96 | 0 out, 0.85 |
| B7 | B3 with 96 Sobol points | 0 out, 0.73 | 0 out, 0.76 |
| B8 | B3, 96 Sobol points for the cells with an internal stage, global models refitted on 16 global points | 2 out, 1.34 | 3 out, 2.33 |

B1 lost the input slew where the internal stage holds the output stage's gate slew on a floor, so many points shared one value of the coordinate. The third input (B3) halved the misses and the doubled corner design (B4) took most of the rest, and together (B7) they left every arc edge within 0.76 of the bound. With the third input and 48 points every remaining miss was a rising slew of mux2_1 or xor2_1, so the denser design goes to the cells with an internal stage alone, and at typ_1p20V_25C, where B0 and B3 left no arc edge out (worst 0.98 and 0.57 of the bound), 24 Sobol points instead of 48 left 7 and 3 out, so typ keeps 48. Fewer global points (B8) did not pay for it. The adopted method is B3 with 96 points for the cells with an internal stage below 1 V and 48 elsewhere, every fit from one start, the delay and energy corrections on the common 52 points and 28 global points (Regression and Training runs above). The CI build of commit 39ab198 meets the development scan at every corner with no arc edge out (worst ratio 0.92 at ss, a21oi_2 A2@A11B10 rising slew at 3.75 τ and 1 fF, 0.76 at sf and 0.62 at typ). The scan was used to choose the method, so these are development figures and not held out.

The eight draws judge it (`make score`, 8 points an arc edge and corner, the four seeds above and the four written down before the run in commit ca80d86). Arc edges out in the written tables:

| build | gate set | typ_1p20V_25C | ss_0p40V_m40C | sf_0p40V_m40C |
| --- | --- | --- | --- | --- |
| K4 settings (commit bb0931e) | 8 random points, 7 review points, passed | 0 in all eight | 2, 1, 3, 2, 1, 0, 0, 1 (worst 9.44 %) | 2, 0, 2, 3, 3, 4, 1, 3 (worst 8.33 %) |
| bend coordinate and 96 points (commit 39ab198) | 12 random points, 42 review lines, passed | 0 in all eight | 0 in all eight (worst 3.76 %) | 0 in all eight (worst 3.32 %) |

Seeds in the order 9001, 9002, 9151, 4243, 27011, 27022, 27033, 27044. The build of commit bb0931e fits with one restart where K4 took two, so its tables differ a little from K4's, and its worst ss slew on the same four seeds is 9.44 % against 9.43 %. The worst delay of the new draws is 2.06 % (sf_0p40V_m40C, 9151) and the worst slew 3.76 % (ss_0p40V_m40C, 27044). The build of commit 5bc3dfa, with 32 global points and every correction on all its points, had no arc edge out in the same eight draws either (worst delay 1.81 %, worst slew 4.06 %).

The old gate set passed all 28 arc edges that its eight draws found out in the bb0931e build. We also judged that build's tables at the new gate points. The review lines were chosen in two steps. The first set (commit 5bc3dfa: mux2_1 A1, xor2_1 B and nor2b_1 B_N rising, 2 τ to 59 τ) was placed from the development scan and the third review before the draws of the new seeds were judged, and the gate set of that commit (16 random points and the first lines) finds 14 of the 28, 5 of the 13 of the new seeds alone. The set as written (commit 8234bc5) was widened after we had seen those draws, to every rising input of mux2_1, both edges of xor2_1 A and the whole slew range, so its 21 of 28 is not a held-out figure. It leaves 15 arc edges out and both 0.40 V corners with them, and it passes sf xor2_1 A@B1 rising (4243, 27011, 27022, 5.39 % to 5.96 %), sf mux2_1 S@A00A11 falling (27044, 5.41 %) and A0@A11S0 falling (27022, 5.01 %), and ss a21oi_2 A2@A11B10 and A1@A21B10 rising (9151 and 4243, 5.29 % and 5.05 %).

With the slope-factor fault (n taken as 1) the refit of commit bdfe6d7 left 2 arc edges out at ss and 1 at sf, all at the review lines' last point (60 τ, 10 fF): ss mux2_1 A0@A11S0 rising slew +6.78 %, A1@A01S1 +5.07 % and sf mux2_1 A1@A01S1 +5.03 %. The fault build's own development scan had found (60 τ, 10 fF) its only miss at 0.40 V, and with the first set of lines the fault build had passed the gate, so the lines were widened knowing of it. With the method as adopted (commit 39ab198) the refit with the fault leaves sf_0p40V_m40C out on one arc edge, inv_8 A rising slew at a random gate point (the tenth of its stream), 5.13 % (1.026 of the bound), and none at the review points. The development scan finds ss a21oi_2 B1@A11A20 rising slew out (1.17 of the bound), and in the eight draws the corrected regression of the fault build misses sf inv_8 A rising once (1.08). The corner runs and the bend coordinate thus absorb nearly all of the fault on the arcs, and the gate catches it at a point it chose without knowledge of the fault but by a narrow margin, while the EKV playback (−86 % to −91 %) and the held-out sigma (nor2b_1 B_N@A0 rising delay +80.4 % against 35 %) fail with it.

Levers of the plan that we did not measure: a gate-drain coupling term in the ramp model for the fast-input and small-load edge, and corner points placed just outside each range corner besides the box corners.
