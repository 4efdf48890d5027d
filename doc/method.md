# Method

The figures on this page come from the CI-profile build (`make library`, `PROFILE=ci`) of 2026-12-20 on the development machine, unless a line names another run. The CI profile covers sg13g2_inv_8 and sg13g2_nand3_1 at the conditions 0.40 V, −40 °C and 1.20 V, 25 °C, and writes the corners typ_1p20V_25C, ss_0p40V_m40C and sf_0p40V_m40C.

## Netlists and process points

We characterise the netlists that `signoff extract signoff/egret_ci.toml` writes to `build/extracted/`. These are the kit's layouts extracted by Magic with wire capacitance only, which is what sign-off simulates with `parasitics = "c"`. Magic splits multi-finger devices, so the six cells hold five device geometries, all with L = 0.13 µm: NMOS W = 0.55 and 0.74 µm, PMOS W = 0.84, 1.00 and 1.12 µm.

A process point is one set of device parameters:

| points | section of cornerMOSlv.lib | seed |
| --- | --- | --- |
| tt, ss, ff, sf, fs | `mos_tt` … `mos_fs` | none |
| stat00 … stat23 | `mos_tt_stat` | `.options seed=20260` … `20283` |

Training runs visit tt, ss, ff and the 24 statistical points. sf and fs are simulated only for the device sweeps, the corner speed, the held-out points and the static runs at those corners, so the regression reaches them through the EKV features alone. The kit's `sg13g2_moslv_stat.lib` lacks the comma before `num_sigmas` in the PMOS `muew` line. We use the file as it is. The plan's feasibility run found that PMOS `muew` then stays nominal in every sample, and we have not measured this again.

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

`egret/cells/arcs.py` runs one DC deck per cell over every input vector at tt, 1.20 V, 25 °C, reads each output as 0 below 10 % and 1 above 90 % of VDD (and stops on anything between), and compares the table with the kit's Verilog model simulated in Icarus Verilog. A pin controls the output under a side state when toggling it toggles the output. For each arc edge the device turned on and the one turned off, the stack depth of the pulling path and the device nearest the output are taken from the transistor netlist. sg13g2_inv_8 has one arc and sg13g2_nand3_1 three, none with a side-state condition, so the CI sample has 8 arc edges.

## Corner speed

τ is the FO1 delay of a chain of five sg13g2_inv_8 (extracted), averaged over both edges at the third stage (`decks/inv_chain.sp`). It places the training points in slew and sizes the transient windows, and it does not depend on the EKV fit.

| condition | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- |
| 0.40 V, −40 °C | 26.2 ns | 347 ns | 3.87 ns | 53.5 ns | 37.6 ns |
| 1.20 V, 25 °C | 22.1 ps | 26.5 ps | 17.2 ps | 21.1 ps | 21.8 ps |

## Training runs

Per condition, a scrambled Sobol sequence (seed 5107) draws 96 points over the process point (tt, ss and ff take the first third of the unit range), the input slew (0.5 τ to 60 τ of that process point, log scale) and the load (1 fF to 300 fF, log scale). Every arc edge of the condition uses the same 96 points. Three rounds of active learning then add 16 points per arc edge and condition from a 1024-point Sobol pool (seed 5209), picked greedily by the larger of the delay and slew models' predictive standard deviations, with each pick conditioning the models before the next. The CI build ran 2304 transients (8 arc edges, 2 conditions, 144 points) and none failed. Active learning put 44 % of its picks on ss and ff, which lie outside the statistical cloud.

One deck (`decks/cell_arc.sp`) holds one cell at one condition and process point and runs its points with `alter`. The input is a straight ramp whose 20 % to 80 % time is the slew. Each point prints one completion line with the time its transient reached and its measures, with names unique to the point, because a failed `meas` leaves an older vector of the same name in place. A point whose line is missing, whose measure failed, whose transient stopped short or whose output is not within 10 % of the far rail at the window end is rerun with a window four times as long, up to three times, and is then written to `build/cells/failed.csv` with no value.

Energy is the supply charge over the window times VDD. Internal energy subtracts the leakage of the starting state up to the input's 50 % point and that of the final state after it (both read from the supply current at the window's ends), and the load's C·V² where the cell charges the load.

## Regression

One Gaussian process per condition, arc edge and figure, with scikit-learn's anisotropic Matern kernel (ν = 2.5) plus white noise, features scaled to unit range, two optimiser restarts, `random_state` 0, length scales of at least 0.05 and noise of at most 1 % of the target variance. The ten features are ln IC, n·UT, VT0 and ln IS of the device the edge turns on and of the one it turns off, and ln slew and ln load.

The targets are what a physical estimate misses:

- delay: ln((delay + slew/1.2)/t_est), with t_est = 0.5·(C_L + C_int)·VDD/I_on + slew/1.2 and I_on = IS·IC(VDD) times the parallel fingers over the stack depth,
- slew: ln(slew_out/s_est), with s_est = ((a·t_RC)^p + (b·slew)^p)^(1/p) and t_RC = (C_L + C_int)·VDD/I_on,
- energy: internal energy over C_int·VDD², signed and linear.

C_int is the extracted wire capacitance on the output net plus 1 fF per µm of device width on it. The slew estimate differs from the plan's, which fixes p = 2. At 0.40 V the rising output's slew stays flat up to about 4 τ of input slew and then turns sharply into 0.17 times the input slew (sg13g2_nand3_1 A to Y at ss_0p40V_m40C, 11.5 fF). With p = 2 the regression rounded that knee, and sign-off's arcs check found the table 5.8 % off at 11.5 τ. Fitting p per condition and edge (p is 3.2 to 7.5 at 0.40 V and 1.0 to 1.6 at 1.20 V) brought every ss slew at unseen points within 2.6 %.

The plan names the drain current at VDS = VDD/2 as the first feature to try against the sf and fs bias. We tried it in a development run with the p = 2 slew estimate (ln ID at VDS = VDD/2 of both devices, twelve features), and the worst rising slew at sf stayed near 10 % (9.5 % against 10.7 %), so it is not used. The sweep still records that current in `build/devices/ekv.csv`.

## Liberty

The header (units, thresholds, `slew_derate_from_library`, `default_max_capacitance`) is read from the kit's `sg13g2_stdcell_typ_1p20V_25C.lib` with liberty-parser and written unchanged. No table of a shipped library is read. Each table starts on 8 × 8 geometric points (0.5 τ to 60 τ of the corner, 1 fF to 300 fF). At every cell midpoint the regression is compared with bilinear interpolation, and an index point is inserted where they differ by more than 1 % (or 0.1 ps for times), up to 16 points an axis. `build/lib/grids.csv` records each table's size and its worst remaining miss. In the CI build the rising slews at 0.40 V, whose knee is sharp, reach 16 points on an axis and still miss the regression by up to 3.4 times the tolerance at a cell midpoint, and energy tables at typ_1p20V_25C, whose values cross zero, miss the 0.1 aJ floor by up to 41 times. The unseen-point gate judges the written tables, so the first is inside the figures below. Energy is judged only by sign-off's factor of 1.35 on each pin's rise plus fall energy.

Pin capacitance is the charge drawn from the input source over each edge divided by VDD, with the pin's side state on the other inputs and 1 fF on the output. Leakage is the supply power of each input state at DC, at the corner itself.

## Unseen points and left-out arcs

Eight points per arc edge and corner are drawn apart from training (a NumPy generator seeded with 7331, the corner and the edge), at the corner's own process and with slew and load uniform on the log scales. `egret check` reads the written Liberty back, interpolates each table bilinearly at those points and requires every delay and slew within 5 % or 2 ps, whichever is larger. An arc with an edge that misses is left out at that corner, and the pending list names it with its error.

| corner | region of the turned-on device | worst delay | worst slew | left out |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | strong | 2.3 % | 2.0 % | none |
| ss_0p40V_m40C | weak | 1.6 % | 2.6 % | none |
| sf_0p40V_m40C | weak (fall), moderate (rise) | 4.0 % | 4.7 % | nand3_1 A (rise slew 6.05 %) |

The worst figures at sf are on the arcs still written. The sf miss is the transfer bias that the plan's third feasibility run found. ss, which is trained, is well inside the bound, and sf, which is reached through the EKV features alone, is not.
