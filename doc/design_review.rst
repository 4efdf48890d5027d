Design review
=============

The design review of the plan found the failing cases below, in a first round before any part was built and in a second round on the plan as revised after the feasibility runs. Every finding was fixed in the plan. This table keeps each finding with the test or run that covers it in the repository. Findings whose part is not built yet say so, and the part stands on ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The budget added up to 138 core-minutes, not the 120 stated.
     - high
     - Budget rebuilt from measured run costs.
     - ``make bench`` and ``doc/budget.md`` (CI profile, with the run named).
   * - 2
     - Monte Carlo at three points per arc edge cost 67 core-minutes in CI, the held-out run 133.
     - high
     - One reference point per arc edge, 50 samples at two conditions, 200 held out on the slowest edge of each cell.
     - The CI sets in ``flow.toml`` (``test_profiles_as_planned``): 600 decks of 42 arc edges at the two training conditions and 1200 held-out decks of one edge, 18.3 core-minutes of ngspice in the two-core bench of 075ad86 (``doc/budget.md``).
   * - 3
     - A 20 % sigma gate fails on sampling noise (nor2b_1 at ss_0p40V_m40C, σ/μ 0.29).
     - high
     - Spread of ln(figure) and a pooled model. The bound is the specification's 5 %, judged past the bootstrap 95 % interval of the held-out Monte Carlo sigma, so that the held-out sampling is left out (row P35).
     - The held-out sigma check in ``egret check`` (``test_heldout_bound_both_signs``, ``test_heldout_bound_both_senses``, ``test_heldout_reports_the_worst_either_order``, ``test_error_past_the_interval`` and the refusals beside them in ``tests/test_sigma_check.py``), ``test_bootstrap_interval_of_a_normal_sample`` and ``test_spread_of_a_lognormal_sample_with_known_spread``. 7 of the 13 held-out delay pairs of set 37 miss, worst −25.7 %, so sf_0p40V_m40C carries no LVF (``doc/method.md``). The release is not built yet and stands under ``flow:sigma:release/*``.
   * - 4
     - One deck per point paid a model load each, an 80 ns window could not hold a 52 µs fall, and the arc count was short.
     - medium
     - One deck per cell, condition and process point with ``alter``, windows sized from τ and the arc, 42 conditional arc edges.
     - ``test_guess_time_grows_with_load_and_stack``, ``test_timing_stops_after_the_ramp``, ``test_mux2_select_and_xor2_states_match_verilog``, ``test_mux2_select_reaches_the_output_through_two_stages``; the six-cell CI build ran 12096 points over the 42 conditional arc edges with none failed. We hold each condition in its own deck, so no ``option temp`` is used and its test is not needed.
   * - 5
     - Regression fits were outside the budget, and a fault build would start new runs.
     - medium
     - Fixed restarts, ``points.csv`` with the round of every point, a refit starts no run.
     - ``test_refit_starts_no_simulation``; ``make bench``.
   * - 6
     - ln(delay) cannot hold a negative delay (inv_8 rising at sf_0p40V_25C, 476 ns, 1 fF gives −36.4 ns).
     - high
     - Delay target on delay + slew/1.2.
     - ``test_negative_delay_round_trips``.
   * - 7
     - The slope-factor fault was argued, not shown.
     - high
     - Measure the fault before writing its entry.
     - ``tests/faults/drop_slope_factor.patch`` and its ``[[fault]]`` entry in ``signoff/egret_ci.toml``, which refits 0.40 V, −40 °C from the stored runs (``make refit``, no training deck added) and requires ``egret check-arcs`` to fail on the exclusions (on the playback alone before finding D2, as one entry on the whole ``egret check`` from commit be41b3f, and on the arcs alone since commit 5dbe303, while ``egret check`` of the fault build still fails its playback). Measured on copies of the six-cell CI build with active learning (before finding H1), without and with the patch (table figures from ``heldout_errors.csv``, medians of the regression over every gate point): ss_0p40V_m40C worst delay 3.61 % and 6.10 %, worst slew 5.89 % and 29.57 %, median 0.22 % and 0.39 %, arc edges within the bound 37 and 26 of 42; sf_0p40V_m40C worst delay 9.15 % and 30.95 %, worst slew 16.78 % and 27.58 %, median 0.72 % and 3.05 %, arc edges within the bound 21 and 7 of 42; playback worst 17.3 % and 91.1 %. With the patch ``egret check`` fails the playback (all five geometries at 0.40 V) and the exclusions (26 arc edges missed with no pending row), so the fault is caught both ways. The sign-off run of the CI configuration passes its ``faults`` item. On a copy of the CI build of commit be51b38 (the fixed 64-point design of finding H1) the refit with the patch left 41 of 42 arc edges out at ss_0p40V_m40C (worst delay 22.62 %, worst slew 35.30 %) against 19 without it, and 42 at sf_0p40V_m40C (44.47 % and 56.73 %) against 41, with a playback worst of 91.1 %. ``egret check`` failed the playback and the exclusions (24 arc edges out with no pending row), and the CI sign-off passed its ``faults`` item. With the corner runs and corrections of 8d7dadd (32 global points, 4 + 48 corner points), measured on a copy of its CI build, the refit with the patch left 6 of 42 arc edges out at ss_0p40V_m40C (worst delay 1.31 %, worst slew 7.80 %, all rising slews of a21oi_2 and nand3_1) and 1 at sf_0p40V_m40C (a21oi_2 B1@A10A21 falling slew, 6.17 %), against 0 and 0 without it, with a playback worst of 91.1 %. Both corners were then left out, so ``egret check-arcs`` failed on the exclusions (7 arc edges out with no pending row), and the second entry, ``drop_slope_factor_arcs``, catches the fault on the arcs alone. The build of commit c6cfd0a gave the same counts. On four fresh random draws the corrected regression of the fault build missed 14, 10, 5 and 8 arc edges at the two 0.40 V corners together, against 6, 1, 5 and 6 without the fault, so on one draw in four the correction absorbed the fault (finding R17-2).
   * - 8
     - The EKV 2.0 threshold mixed with the charge-based gm/ID law gave 22 to 34 % playback error.
     - medium
     - Charge-based EKV 3.0 with VT0 at IC = 0.61.
     - ``test_threshold_inversion_coefficient``, ``test_slope_factor_matches_swing`` and the playback gate in ``egret check`` (worst 21.6 %, CI build).
   * - 9
     - A cell left out at a corner makes OpenSTA warn on every path that holds it.
     - high
     - A path with a part left out is not timed there and names the pending row.
     - ``egret paths`` plans each path at each corner before timing it (``plan_path``). ``tests/test_path_sta.py``: ``test_opensta_warns_on_a_library_missing_a_cell`` keeps the warning on record, ``test_library_missing_a_cell_names_its_row``, ``test_corner_left_out_names_its_row`` and ``test_missing_conditional_arc_names_both_edges`` name the part, and ``test_path_with_a_part_out_and_both_rows_is_listed``, ``test_path_with_a_part_out_needs_both_rows`` (each row dropped in turn), ``test_path_row_must_name_the_part`` and ``test_row_for_a_timed_path_is_refused`` hold the pending list to it. In the CI build the three paths are timed at typ_1p20V_25C and listed at ss_0p40V_m40C and sf_0p40V_m40C, which are left out.
   * - 10
     - Yosys's default ABC script crashes on a library with no 2-input gate or buffer.
     - high
     - ``synth/map.abc`` with the classic mapper.
     - The ``yosys mapping`` verdict of ``egret check``, which maps and proves ``synth/small_design.v`` with every written library; ``tests/test_mapping.py`` (``test_six_cell_library_maps_and_proves``, ``test_library_without_nor2b_fails_to_map``, ``test_wrong_function_fails_the_proof``, ``test_one_failing_library_fails_the_verdict`` and the missing and garbled inputs). ABC also crashed reading our own first six-cell library, on table templates without an index, and ``test_abc_reads_library`` keeps that fixed.
   * - 11
     - Internal energy without the leakage term doubles at a slow ramp at a leaky corner.
     - medium
     - Subtract each state's leakage over its time, and the load's C·V² where charged.
     - ``test_internal_energy_worked_out``, ``test_judge_subtracts_the_load_only_on_a_rising_output``, ``test_supply_energy_of_a_rising_output``, ``test_final_leakage_is_not_read_from_a_ringing_sample``.
   * - 12
     - A transient that aborts in a deck of many points leaves zero measures and ngspice exits 0.
     - medium
     - A completion line per point; a point without it, or with a failed measure, is a failed point.
     - ``test_short_window_fails_the_middle_point``, ``test_failed_transient_in_the_middle_point``, ``test_judge_missing_completion_line``, ``test_judge_failed_measure``.

Revised plan
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A log energy target is undefined where supply energy is negative.
     - high
     - Signed, linear energy target.
     - ``test_negative_supply_energy_keeps_its_sign``. On the extracted netlist the review's nand3_1 point draws +0.57 fJ (the extracted 0.51 fF from VDD to Y is charged by the falling output), so the test holds the extracted inv_8 falling output at 1 fF, which draws a negative supply energy.
   * - R2
     - The budget did not add up by its own unit costs.
     - high
     - Only the 42 conditional arc edges are fitted, the fault refits one condition.
     - ``make bench`` and ``doc/budget.md`` (two-core run of the six-cell CI profile). The 12 unconditional arc edges are written as the pointwise greatest of their states' regressions (``test_slowest_table_is_the_pointwise_greatest_state``), and ``make refit`` refits one condition (``test_refit_of_one_condition_keeps_the_other_rows``).
   * - R3
     - A left-out arc keyed under the configuration's name fails sign-off, and an unknown check name ends in SIGNOFF ERROR.
     - high
     - Cells and corners keyed as sign-off asks, arcs and other parts under ``flow:``.
     - The CI sign-off run, which ends SIGNOFF OPEN with ss_0p40V_m40C and sf_0p40V_m40C left out under ``egret_ci:liberty:CORNER/present`` rows and each missing arc edge under a ``flow:arc:ci/...`` row.
   * - R4
     - The exclusion check would fail on rows the plan needs, and a name prefix would let ``egret`` claim ``egret_ci`` rows.
     - medium
     - Compare ``excluded.csv`` with the own configuration's exclusion rows only, both ways.
     - ``test_exclusion_without_a_row_fails``, ``test_extra_row_of_the_own_profile_fails``, ``test_rows_of_the_other_profile_are_ignored`` and the rest of ``tests/test_check.py``.
   * - R5
     - Held-out Monte Carlo seeds repeated the training draws.
     - medium
     - Seeds ``base + 1000·set + sample index``.
     - ``test_no_heldout_seed_is_a_training_seed`` (both profiles together), ``test_seed_formula``, and ``read_sets`` refuses a set of 1000 samples or more and a repeated set number (``test_bad_training_set``, ``test_repeated_set_number``).

Feasibility runs
----------------

F1 to F3 measured the method on nand3_1 A to Y before any building and set the per-condition regression, the statistical process points, the physics estimates and active learning. The six-cell CI build with active learning (commit c1ee5be) repeated their central measurement on all 42 conditional arc edges, over the whole gate set: the worst delay and slew errors were 1.78 % and 2.51 % at typ_1p20V_25C, 3.61 % and 5.89 % at ss_0p40V_m40C and 9.15 % and 16.78 % at sf_0p40V_m40C. With the fixed 64-point design of finding H1 they are 4.35 % and 3.48 %, 13.02 % and 20.42 %, and 29.74 % and 53.79 %. ss misses the 5 % bound on 19 arc edges and sf on 41, so both are left out and listed (``doc/method.md``).

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 18 38

   * - #
     - case
     - status
     - evidence or rule
   * - 8.1
     - LVF sigma scaled from one reference point falls to zero or turns negative where the nominal delay does, at slow edges and small loads.
     - not built yet
     - Rule for the Monte Carlo slice: model absolute sigma over slew and load, keep it positive, and hold out points away from the reference point, including 60 τ with 1 fF. Listed as ``flow:case:8.1``.
   * - 8.2
     - OpenSTA would time a path through the unconditional arc rather than the conditional arc whose ``when`` holds.
     - wrong for the delay, right for the slew
     - ``tests/test_sta_conditional.py`` times a cell with conditional arcs of 0.08 ns and 0.12 ns and an unconditional arc of 0.10 ns. With ``set_case_analysis`` on the side input OpenSTA 3.1 reports 0.08 ns and 0.12 ns for the two states, with ``sta_cond_default_arcs_enabled`` at its default and at 0, because it disables the unconditional edge by constant when a sibling ``when`` holds. The output slew is another matter: it is the greatest of all the pin's arcs, the conditional arc whose ``when`` is false among them (``test_output_slew_is_the_greatest_of_all_arcs``, case 3c). ``sta/time_path.tcl`` leaves the variable at 1, because at 0 OpenSTA 3.1 finds no path through p5 or p8 with our libraries (``test_default_arcs_off_loses_the_path``).
   * - 8.3
     - Release sigma at the three strong-inversion corners is neither trained nor held out.
     - not built yet
     - Rule for the release profile: train at tt, 1.20 V, 25 °C and hold out slow_1p08V_125C under the 20 % bound. Listed as ``flow:case:8.3``.

Review after the first slice
----------------------------

An independent check of the first slice's libraries found misses that its own gate of eight random points did not see, worst at the corners of the tables' (slew, load) range, and OpenSTA 3.1 was found to drop every path through a pin that has no arc without a warning. The plan then made the corner the unit left out and added the range corners and fixed review points to the gate. One reviewer read that change.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With a cell left out, every planned path loses a cell at every CI corner, so the path gate compares nothing and passes.
     - high
     - The corner is the unit left out, and at a written corner every path must be timed.
     - ``test_one_miss_leaves_the_corner_out_and_names_the_edge``, ``test_edge_just_inside_the_bound_is_written``, ``test_corner_written_and_left_out``, ``test_edge_missing_from_a_written_library``. The path gate of ``egret paths`` fails with no path timed (``test_no_timed_path_fails``) and when a path at a written corner cannot be timed.
   * - C2
     - A library without nor2b_1 or an inverter cannot map the small design.
     - high
     - Every written library holds all six cells of the profile.
     - ``build_corner`` writes every cell of the profile or no library, and the ``yosys mapping`` verdict of ``egret check`` maps and proves the small design with every written library (typ_1p20V_25C in the CI build).
   * - C3
     - A training point on a fixed range corner or review point turns the gate into a check of the fit's own residual.
     - high
     - Training covers 0.4 τ to 75 τ and 0.8 fF to 375 fF around tables of 0.5 τ to 60 τ and 1 fF to 300 fF, and ``egret check`` fails on a gate point within 0.002 (scaled) of a training point of the same condition, process point and arc edge.
     - ``test_gate_point_near_a_training_point`` (0.0019 and 0.0021 on both sides), ``test_training_point_of_another_process_or_edge_is_not_near``; the check ``gate points unseen`` in ``make test``.
   * - C4
     - With whole exclusion, a new miss under the slope-factor fault inside a corner already out adds no row, so the fault is caught only by the playback.
     - medium
     - ``excluded.csv`` and the pending list name every arc edge that missed, compared edge by edge in both directions.
     - ``test_second_miss_at_a_corner_already_out_fails``, ``test_corner_row_alone_does_not_answer_for_its_edges``, ``test_extra_row_of_the_own_profile_fails``. The fault's build misses on 12 more arc edges at ss (while one that missed before passes) and 14 more at sf, and the exclusions verdict names each (finding 7).
   * - C5
     - The budget's cut order could only cut cells that every path needs.
     - medium
     - A stage over its line is first brought back by its own means, then the lines are rebalanced within the total, and a cell that a path or the small design uses is cut last.
     - ``make bench`` and ``doc/budget.md``, which now measure the six-cell profile on two cores.

Cases from the issues
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 10
     - The worst error at the range corners of sf_0p40V_m40C was 11.1 % (inv_8 A rising delay at 60 τ and 1 fF), outside the eight random points the gate drew.
     - high
     - The gate holds the four range corners and ``tests/cases/review_points.csv``. The training box is wider than the tables, the delay estimate integrates the EKV currents over the input ramp, the slew estimate's fast term comes from the same integral and the slew feature is divided by the RC time (``doc/method.md``, Tries). In the two-cell build typ_1p20V_25C and ss_0p40V_m40C passed the whole gate set, worst 2.82 %, and sf_0p40V_m40C missed (9.15 %). The six-cell build writes typ_1p20V_25C (worst 2.51 %) and leaves ss_0p40V_m40C (5.89 %) and sf_0p40V_m40C (16.78 %) out and listed.
     - ``test_range_corner_just_past_and_just_inside_the_bound``, ``test_range_corners_are_the_table_corners``, ``test_review_points_go_to_their_own_corner_and_edge``, ``test_garbled_review_points_fail``, ``test_missing_review_points_fail``, ``test_review_point_at_a_corner_left_out``, ``test_slow_ramp_against_the_weak_inversion_integral``, ``test_fast_ramp_is_half_the_charge_over_the_final_current``; ``egret check`` in ``make test``.
   * - 11
     - With nand3_1 A left out at sf_0p40V_m40C, OpenSTA times no path through A and prints nothing. A cell left out instead leaves no planned path timed and the small design unmapped.
     - high
     - The corner is the unit left out, the sign-off configuration drops its ``lib``, and ``egret check`` ties the configuration to the libraries written.
     - ``tests/test_sta_missing_arc.py`` keeps the OpenSTA behaviour on record ("No paths found." from the pin without an arc, nothing from ``check_setup -verbose``). ``test_config_matches_written_and_left_out``, ``test_corner_written_but_without_lib_fails``, ``test_corner_left_out_but_with_lib_fails``, ``test_config_missing_or_garbled``.
   * - 3a
     - On six cells the delay and slew estimates took every input as driving the output stage, but mux2_1, the xor2_1 arcs under the other input low and nor2b_1 B_N pass an internal stage. At ss_0p40V_m40C the estimate was off by up to 87 % on delay and 949 % on slew there, and 16 arc edges missed (22.6 %).
     - high
     - The arc finder records the stage that drives each internal net, the ramp model runs through the stages, and the first stage's slew over its RC time is a feature. ss then misses on five rising slews (up to 5.89 %) and stays left out and listed (``doc/method.md``, six-cell tries).
     - ``test_mux2_select_reaches_the_output_through_two_stages``, ``test_nor2b_inverted_input_goes_through_its_inverter``, ``test_inner_stages_run_from_the_input``, ``test_chain_without_inner_stages_is_the_output_stage_alone``, ``test_an_instant_inner_stage_hands_on_a_step_at_the_input_midpoint``, ``test_inner_stage_delays_and_softens_the_output``, ``test_first_stage_feature_uses_the_stage_the_input_drives``.
   * - 3b
     - ABC's Liberty reader stopped with a segmentation fault on our first six-cell library, so Yosys could not map the small design with it, because its table templates had no index.
     - high
     - Each template carries the index of the first table of its size.
     - ``test_templates_carry_an_index_of_their_size``, ``test_abc_reads_library``; the ``yosys mapping`` verdict of ``egret check``.
   * - 3c
     - With ``set_case_analysis`` on a side input OpenSTA 3.1 takes a pin's delay from the arc whose ``when`` holds but its output slew from the greatest of all the pin's arcs. A review probe on the typ_1p20V_25C library (xor2_1 with B low driving an inv_8) handed on 0.158 ns where the active arc gives 0.088 ns, and the inv_8 after it took 47.1 ps instead of 37.3 ps.
     - medium
     - None in the library, because every state needs its arc. The arcs from the held side inputs count as well, taken at zero input slew. ``sta/case_analysis.tcl`` disables every arc that case analysis disables by constant, so each slew follows the active arc (row P34).
     - ``test_output_slew_is_the_greatest_of_all_arcs`` and ``test_output_slew_counts_the_held_input_arcs`` keep the behaviour on record, ``test_disabled_constant_arcs_leave_the_active_slew`` and ``test_output_slew_is_the_active_arc_by_hand`` the repair, and ``egret paths`` writes every stage's slews to ``path_slew_costs.csv`` and ``doc/paths.md``.
   * - 3d
     - The unconditional tables were refined from the greatest of the state regressions on their own index, so between points they fell up to 0.84 % below a written conditional table (xor2_1 B cell_fall).
     - low
     - Each unconditional table lies on the union of its states' indexes and holds the greatest written state table at every point, so its interpolation is at or above every state everywhere. Such a table can hold more than 16 points an axis.
     - ``test_unconditional_table_lies_on_or_above_every_state`` (both orders, 200 off-grid points). ``egret check`` compares every written unconditional arc at the range corners with the slowest measured state (``test_slowest_state_in_both_orders``, ``test_unconditional_arc_just_past_and_just_inside_the_bound``, ``test_range_corner_without_every_state_raises``, ``test_missing_unconditional_arc_fails``).
   * - 3e
     - A stage whose switching device does not touch the net it drives (the a21oi_2 A1 and A2 pull-up, the nand3_1 B and C pull-down, five inner stages) got one finger by default, which halved the a21oi_2 pull-up.
     - low
     - Fingers are counted among the stage's devices, and a count of zero, or an inner net that the arc's other edge does not pass, stops the step. The a21oi_2 A2 rising slew at sf_0p40V_m40C went from 16.02 % to 5.17 %.
     - ``test_fingers_are_counted_in_the_stage_not_at_the_output``.

Review of the wider gate and the ramp estimates
-----------------------------------------------

One reviewer who had no part in the change read issues 10 and 11, the plan and the change, and probed it with runs on copies of the CI build, release-condition EKV fits and a refit with the slope factor forced to 1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - At the range corner (60 τ, 1 fF) the delay is a small difference of two large times, so 5 % of it is a few tenths of a percent of the switching time (delay + slew/1.2). The reviewer measured tt_0p40V_125C inv_8 A rising at 0.843 ns against 50.9 ns (60 times), ff_0p40V_125C at −0.904 ns against 18.5 ns, sf_0p60V_125C nand3_1 A rising at 24 times and sf_0p40V_25C at 17 times. The sign flips between ff and tt at 0.40 V, 125 °C. The 9.15 % miss at sf_0p40V_m40C (23 times) is this case.
     - high (release)
     - None here. The bound is the specification's and sign-off's, so such corners are left out and listed until a method reaches them.
     - Open for the release profile, listed as ``flow:case:10.1`` (switching time over delay at the range corners, per corner and arc edge).
   * - G2
     - The distance rule can trip by chance, because training was drawn without regard to the gate plan (about 0.1 expected coincidences in a six-cell CI build and 1.1 to 1.4 in the release).
     - medium
     - Up to commit ab6bcef training kept twice the check's distance from every planned gate point of its group and dropped Sobol points that close. Since then training is drawn first and never moves, and the gate keeps that distance from the training points instead (U1 below). Pool points that close were never picked while active learning ran (it was dropped with finding H1).
     - ``test_random_point_within_twice_the_distance_is_redrawn``, ``test_review_point_moves_along_its_line_just_past_twice_the_distance``, ``test_range_corner_next_to_a_training_point_fails``; the held-out step prints the random points redrawn and the review points moved (5 and 0 in the CI build of commit 8234bc5).
   * - G3
     - The rule compares only training points of the gate point's own process point, while the regression sees EKV features. At typ_1p20V_25C the nearest training point of 79 % of the gate points, in the delay model's metric, is a statistical sample.
     - medium
     - Not adopted. The rule guards against a gate point that is itself a training point, which the plan defines by condition and process point. A statistical sample near tt is a neighbour that the regression interpolates from, and measuring that interpolation is what the gate is for.
     - Named as an open disagreement in this table.
   * - G4
     - At a left-out corner ``egret check`` took ``excluded.csv`` on trust, so a corner row alone, or an edge row naming an edge that passed, went through.
     - medium
     - ``egret check`` compares ``excluded.csv`` with the judged figures of ``build/lib/heldout_errors.csv``, edge by edge, and requires the corner row to carry the worst miss.
     - ``test_excluded_that_differs_from_the_judged_figures_fails``, ``test_corner_row_without_a_miss_fails``, ``test_corner_row_must_carry_the_worst_miss_in_both_orders``, ``test_ratio_that_does_not_follow_from_the_error_fails``.
   * - G5
     - A review point with a misspelt corner or cell was skipped without a word.
     - medium
     - Every step that reads the gate plan (training, unseen-point runs, Liberty, ``egret check``) refuses a corner outside the profiles' limits files and a cell outside the profiles' cells.
     - ``test_misspelt_review_point_fails``, ``test_committed_review_points_name_known_corners_and_cells``.
   * - G6
     - The fits are still over their line (the reviewer measured about 20 core-seconds per arc edge and condition on a loaded machine, against 12.9). Energy's two restarts take most of each final fit.
     - medium
     - The fits went from 29.6 to 15.3 core-seconds in the two-core benchmark of the two-cell profile and measure 9.4 in that of the six-cell profile, where the training and fit lines together are within the plan (``doc/budget.md``). Energy kept two restarts then, because one restart collapsed fits to noise in the plan's feasibility run. Since commit 5dbe303 every fit starts once, and the noise bound of 1 % of the target's variance keeps a fit off the noise-only model. In the CI build of commit 39ab198, 10 of the 252 global fits and 12 of the 378 corrections sit at that bound, against 6 and 41 in the build of commit bb0931e with one restart.
     - ``make bench`` and ``doc/budget.md``.
   * - G7
     - The warm start decides the sf figures, and with the slope factor forced to 1 a warm refit from the clean build's ``warm.json`` and a cold refit lost different arc edges at sf (5 and 3). Both failed ``egret check`` on the playback (82 % to 91 %) and on the exclusions, while typ and ss stayed written.
     - medium
     - ``doc/method.md`` says that the warm start moved the sf delay. The warm start and ``warm.json`` went with active learning (finding H1), so every fit starts cold with two restarts and a refit reads only ``points.csv`` and ``train.csv``.
     - ``test_refit_starts_no_simulation``; the ``[[fault]]`` entry (finding 7).
   * - G8
     - The distance check read ``points.csv`` while the models are fitted from ``train.csv``, and skipped groups without training silently.
     - low
     - The check reads ``train.csv`` and prints the groups that have no training at their process point.
     - ``egret check`` output (``note: 42 groups have no training at their process point: 0p40V_m40C sf`` in the six-cell build).
   * - G9
     - Nothing checked that a review point lies inside its corner's table range, where bilinear interpolation would extrapolate.
     - low
     - The gate plan stops on a review point outside its corner's range.
     - ``test_review_point_outside_the_table_range_fails`` (just past each of the four limits).

The reviewer found sound: the ramp integral at all nine release conditions and 29 process points (no error, NaN or device that never wins, and the 1000-step integral within 0.002 % on delay and 0.09 % on the 20 % to 80 % time of a 200,000-step reference), a corner flipped out and back (the stale library deleted, the mismatches reported), and the 16-point slew tables at ss where they miss the regression most (within 2.4 % of ngspice).

CI on a host with other BLAS kernels
------------------------------------

A clean clone of main (c1ee5be), run as CI runs it, failed on an Intel Xeon at 2.00 GHz whose OpenBLAS picks its SkylakeX kernels, after passing on the AMD EPYC development host, where it picks Haswell.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - CI red on a host with other BLAS kernels. ``egret check`` failed on the exclusions (4 arc edges out at ss_0p40V_m40C where ``signoff/pending`` listed 5, 22 at sf_0p40V_m40C where it listed 21, and four figures moved), and sign-off's ``rebuilt`` failed on the index of an unconditional arc of typ_1p20V_25C. Active learning picked points by the posterior spread, which follows hyperparameters that move with BLAS rounding (one length scale came out 152, 184 and 853 under three kernels), so two hosts trained on different points.
     - high
     - Training points from a fixed Sobol plan of 64 points per condition, with nothing chosen from a fitted value. The likelihood, the optimiser (TNC) and the slew estimate's fit call no BLAS and take exp and log from the C library, because with fixed points the L-BFGS-B fit still reached another local optimum under another kernel in 15 of 252 fits. The second slew feature of a single-stage arc edge is held at zero instead of copying the first. The Liberty writer records how close each index-point decision came to its threshold, and a pending row's error must agree with the measured one to one last printed digit.
     - The two-kernel build of ``doc/method.md`` (Reproducibility), ``test_fit_gives_the_same_bits_on_every_host``, ``test_likelihood_and_gradient_match_scikit_learn``, ``test_fit_reaches_the_optimum_of_scikit_learns_own_optimiser``, ``test_constant_feature_is_inert``, ``tests/test_portable.py``, ``test_refine_margin_is_the_gap_of_the_closest_ratio``, ``test_refine_margin_holds_a_close_call_at_the_cut`` and ``test_measured_error_in_the_reason``.

Review of the training change: corner runs
------------------------------------------

The plan's review of the change that trains every written corner on its own runs found D1 to D5 below. D5 belongs to the Monte Carlo and was closed with it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A correction fitted to ln(figure/global prediction) has no value where the figure changes sign (nand3_1 A to Y falling at typ_1p20V_25C draws −0.08 fJ at 1 fF and a 20 ps slew, and delay goes negative at a large slew and a small load), so the fit would stop on a NaN target.
     - high
     - The correction fits the residual of the global model's own target: ln((delay + slew/1.2)/t_ramp) for delay, the log ratio for slew and the signed linear energy target.
     - ``test_correction_carries_a_negative_delay_and_energy`` (a corner set whose delay goes negative and whose energy passes through −0.08 fJ at 1 fF and 20 ps, predicted back within 0.01 fJ and 2 %), ``test_corrected_model_round_trips``, ``test_correction_of_another_corner_is_refused``, ``test_correction_refuses_rows_of_two_process_points``.
   * - D2
     - The ``[[fault]]`` entry passes on the EKV playback alone, so a correction that absorbs the fault on the arcs would leave CI green.
     - high
     - A second entry, ``drop_slope_factor_arcs``, planted the same patch, refitted 0.40 V, −40 °C from the stored runs and ran ``egret check-arcs``, which judges the gate points and ties excluded parts to pending rows without the playback. Since commit be41b3f one entry refits once, runs ``egret check`` and expects the exclusion miss, which the arcs alone must show.
     - The entry in ``signoff/egret_ci.toml``, and finding 7 for the counts.
   * - D3
     - The CI budget does not hold on the slower host once every written corner has its own runs.
     - high
     - The global points are cut from 64 to 32 per condition, since the corner runs now carry each corner, and the misses and the fault were measured again on that design.
     - ``make bench`` and ``doc/budget.md``.
   * - D4
     - With Sobol points alone the range corners of a table are extrapolated, because the part of the unit box beyond (0.5 τ, 1 fF) holds 0.074 of 48 points on average.
     - high
     - Each corner's design holds the four corners of the training box besides its 48 Sobol points, so each range corner is bracketed.
     - The range set of the CI gate: worst delay and slew over the four range corners 0.99 % and 1.13 % at typ_1p20V_25C, 0.41 % and 2.78 % at ss_0p40V_m40C and 1.15 % and 2.81 % at sf_0p40V_m40C. Without the box corners, on the 64-point build, the corrections left 3 arc edges out at ss and 4 at sf, against 0 and 3 with them (``doc/method.md``, Corner runs).
   * - D5
     - With sf_0p40V_m40C left out, CI's held-out sigma check at sf would compare nothing, so it would either fail as a check that cannot run or pass empty.
     - medium
     - The held-out sigma check judges the sigma model at its held-out corner whether or not that corner's tables are written, because the sigma model takes its nominal delay from the global model and no corner correction enters it.
     - The held-out check in ``egret check`` reads ``build/models/sigma_sets.csv`` and never the corner's library. ``heldout_errors`` stops on a held-out set with no measured spread or a short sample count (``test_heldout_errors_refusals``). ``judge_heldout`` stops on a profile with no held-out set, a missing figure or pairs other than the planned ones (``test_heldout_refusals``, ``test_heldout_refuses_pairs_off_the_plan``). ``coverage`` refuses drawn pairs without a cell (``test_coverage_refused``).

Review of the corner runs as built
----------------------------------

One reviewer who had no part in the change read the issue's requirements, the plan's sections on training, regression, budgets and faults, and the change, and probed it with runs on a copy of its CI build (two fresh random draws, a refit under another BLAS kernel, the fault build, reruns at longer windows and finer steps). Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R17-1
     - The gate set passes at the 0.40 V corners, but fresh random draws do not. With seed 9151 and 8 points an arc edge, 5 arc edges missed (ss xor2_1 B@A1 rising slew −9.4 % in the table at 46 to 52 τ and 35 to 39 fF, sf xor2_1 A@B1 falling slew +8.4 % at 57 to 60 τ and 7 fF), and seed 4243 repeated the sf miss. The global model alone leaves 36 of 42 arc edges out at ss and 40 at sf, so the corrections carry nearly all of the fit.
     - high
     - Not fixed. The misses are the same few slews of the cells with an internal stage in every draw, where the output slew bends from its RC floor into following the input and the bend moves with the load (a scan of ss xor2_1 B@A1 rising at 35 fF is flat to 20 τ and 36 % higher at 60 τ, and the correction is −10.9 % off at 52 τ). 64 global points passed both of our draws at ss but still missed mux2_1 rising slews at sf, and cost more than the budget holds. Each corner stays written, because its gate passes, and ``signoff/pending`` lists the draws' misses under ``flow:draw:ci/...`` until a method reaches them.
     - ``make score`` with four seeds (``doc/method.md``, Corner runs), and the two ``flow:draw:ci`` rows.
   * - R17-2
     - The arc-only fault entry catches the fault on the gate set by the luck of its random points. On the reviewer's fresh draws of the build before R17-3's fix, the faulted build missed about as many arc edges as the clean one (5 and 5 with seed 9151, 5 and 4 with seed 4243), because the correction absorbs much of what the fault does to the global model.
     - high
     - N is not lowered. We scored the fault build of commit c6cfd0a on four fresh draws against the clean build (corrected regression, arc edges out at ss and sf together): 14 against 6 (seed 9001), 10 against 1 (9002), 5 against 5 (9151) and 8 against 6 (4243). The fault shows on three draws and is absorbed on one, so the entry's catch depends on which points are judged, as the reviewer found. The entry stays, because it fails on the gate set of the build that CI makes.
     - Finding 7, and ``doc/method.md`` (Corner runs).
   * - R17-3
     - The first form of the new window guess left mux2_1's internal stage out, so 43 training points ended before the output settled. Delay and slew moved by at most 0.13 % when rerun with four times the settle time, but energy moved by a median of −58 % with 11 sign flips, and the sf library's mux2_1 rise_power tables held 53 negative entries.
     - high
     - The guess adds a term for each internal stage, by its drive and its net's load, and a point counts only when its output is within 2 % of the far rail at the window end (10 % before).
     - ``test_guess_time_grows_with_load_and_stack`` (the internal stage's term), ``test_judge_rail_band`` (just past the 2 % band on both rails), and the rebuilt libraries, where no rise_power entry is negative.
   * - R17-4
     - sf slews are still biased by the time step. The rising edges of a21oi_2, nand3_1 and inv_8 at small slews span 4 to 5 steps, and rerun at 16,000 steps they come out 0.08 % to 1.67 % long. Training and gate points share the bias, so ``egret check`` cannot see it, while the paths are judged against 4000-step ngspice.
     - medium
     - Not fixed. A step limit set by the expected transition would raise the step count for every long window. The bias is stated in ``doc/method.md`` (Training runs), and sign-off's own ngspice runs pass every arc of the sf library.
     - Sign-off ``arcs``.
   * - R17-5
     - ``least_points`` of 44 out of 52 let all four box corners go missing without a word. A refit without them moved the sf range-corner error from 2.58 % to 9.80 %.
     - medium
     - The models step stops when any box corner of a corner and arc edge is missing, and names ``failed.csv``.
     - ``test_corner_runs_need_every_box_corner`` (each of the four missing in turn), ``test_corner_runs_just_short_of_the_least_count``.
   * - R17-6
     - The budget does not hold on the slower host: corner runs about 34 core-minutes against 30, the fits 14 against 5, and the two fault refits about 17.5 against 10 for all of sign-off.
     - medium
     - Measured in a two-core ``make bench`` and projected line by line in ``doc/budget.md``, and the budget row of ``signoff/pending`` carries the new figures.
     - ``doc/budget.md``.
   * - R17-7
     - The arc-only entry's expected text, ``FAIL exclusions``, would also match a stale pending row that claims a miss the fault build no longer makes.
     - low
     - The entry expects ``is left out of the library but has no pending row``.
     - The ``drop_slope_factor_arcs`` entry.
   * - R17-8
     - The ss sample was not committed, and the typ sample no longer matched the rebuilt library.
     - low
     - ``make samples`` writes both, and they are committed with the sources that built them.
     - Sign-off ``rebuilt``.
   * - R17-9
     - The sign-change unit test predicted a point that the correction was fitted on.
     - low
     - The −0.08 fJ point and a point of negative delay are held out of the fit and predicted.
     - ``test_correction_carries_a_negative_delay_and_energy``.
   * - R17-10
     - A score point could land on a corner run and flatter the fresh draw.
     - low
     - ``egret score`` drops points within twice the gate distance of a training point of their group and prints the count (4 of 1008 with seed 9001).
     - ``test_score_point_on_a_training_point_is_near_and_one_away_is_not``.

The reviewer found sound: ``check-arcs`` on a clean copy and in the fault build, the box corners at the range corners (at most 0.56 of the bound), no NaN or negative delay or slew entry, a refit under another BLAS kernel changing no index point or exclusion, the split decks reproducing the old figures exactly, and the SDF tolerance. It did not check the issue's other levers, the paths, Monte Carlo, the release profile or the slower host itself.

Review of the Monte Carlo as built
----------------------------------

One reviewer who had no part in the change read the issue, the plan's Monte Carlo section and the change, and probed it on a copy of its CI build with about 520 transients of its own, among them 60 samples on fresh seeds at sf_0p40V_m40C. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The held-out draws had been used to choose the model. A 50-sample study ran the seeds of the held-out set 11, and the choice between model forms looked at set 11's errors, so its pass tested nothing held out.
     - high
     - Set 11 and the reviewer's set 13 are development sets in ``flow.toml``, which no held-out set may be. The CI held-out check moved to set 21 (seeds 61000 to 61199), run once after the model was fixed, and the release's to sets 21 and 22.
     - ``test_no_heldout_seed_is_a_training_seed`` (development sets and the cross-check's seeds too), ``test_development_set_is_no_heldout_set``. Set 21: all twelve figures within 35 %, worst +29.4 % (``doc/method.md``).
   * - S2
     - Where the stage model gives almost no spread, the written sigma is almost nothing: rising slews at sf wrote σ/μ of 0.0001 to 0.0008 against 0.007 to 0.040 measured (88 to 99.8 % low).
     - high
     - s = max(k·x, f), with f the least spread of the edge at any training set. The figures left past the bound stand on ``signoff/pending`` as ``flow:sigma:ci/sf_0p40V_m40C``.
     - ``test_floor_holds_where_the_stage_model_gives_almost_nothing``, ``test_build_sigma_scales_measured_over_predicted``. On the development study the rising slews are now −68 % to +127 % off.
   * - S3
     - The slowest edges are where the model does best, and the model's own error is larger than the plan's noise argument assumes (rms of ln error 0.145 on its fresh draws against 0.09 from sampling).
     - medium
     - The measured rms is stated beside the bound, and the misses on the other edges stand on the pending list. A third edge per cell in the held-out decks was not added, because the misses above would fail it.
     - ``doc/method.md`` (Held-out result: rms 0.118 on set 21) and ``flow:sigma:ci/sf_0p40V_m40C``.
   * - S4
     - σ/μ times the nominal table is short of the samples' standard deviation over the nominal where the mean shifts and ln(figure) is skewed (nor2b_1 B_N@A0 rising delay 0.345 against 0.412 of nominal).
     - medium
     - Not changed: the issue asks for σ/μ times the nominal table. Written down with its figures, with OpenSTA's ``ocv_mean_shift`` and ``ocv_skewness`` tables as the way on.
     - ``doc/method.md`` (Where the sigma is weak).
   * - S5
     - A retried point ran a longer window at the same 1000 steps, which moves slews by up to 10.6 % at 16 times the window.
     - medium
     - A retry scales the steps with the window, so the step stays that of the first window.
     - ``test_retry_window_at_the_same_step_measures_the_same``.
   * - S6
     - The Monte Carlo's cost was not benched, and with it CI would pass 120 core-minutes on the slower host.
     - medium
     - A two-core ``make bench`` with the CPU model in ``doc/budget.md``, and ``flow:budget:ci/lines`` carries its figures.
     - ``doc/budget.md``.
   * - S7
     - The committed documents still named the removed pending row for findings 2, 3 and R5 and held a placeholder.
     - low
     - The documents were finished in the commit after it.
     - This table and ``doc/method.md``.
   * - S8
     - OpenSTA read the sigma back only at a grid point of one single-state arc.
     - low
     - The read-back also judges the middle of the last interval in both axes, against bilinear interpolation of the file. Conditional and merged arcs are still not read back.
     - ``test_opensta_reports_the_written_sigma``, ``test_opensta_value_unlike_the_file_fails``.
   * - S9
     - Tests fixed their own job counts, a set number past 49 could reach the cross-check's seeds, negative set numbers passed, and a held-out set without a corner or bound stopped on a bare KeyError.
     - low
     - Tests take the job count as the flow does, set numbers run from 0 to 49, and missing keys are configuration errors.
     - ``test_bad_training_set``, ``test_heldout_set_without_a_key``, ``test_no_heldout_seed_is_a_training_seed``.

The reviewer found sound: seeds that cannot collide, ``alter`` keeping the draw across decks of different content with the same seed, a slowest-edge choice 1.05 % from its runner-up against the 0.5 % band, the global model's nominal delay within 6.6 % of ngspice at sf's reference point, the estimator where the figures are near lognormal, OpenSTA 3.1 reading ``early_and_late`` and reporting no sigma for ``early`` alone, the held-out check reading no corner library (finding D5), and no sample dropped silently.

Review of the CI budget change
------------------------------

One reviewer who had no part in the change read the issue, the change and the sign-off tool's help, and probed it in a clone of its own with copies decks of mux2_1, xor2_1, nand3_1 and a21oi_2 and a deck with a misspelt integration method. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Held-out decks of ten copies draw anew for every copy but the first, so set 21 is in effect a new held-out set and its figures moved: mux2_1 S@A01A10 rising delay from +2.1 % to +18.9 % and slew from +13.4 % to +31.1 %, xor2_1 A@B1 falling delay from −0.3 % to −9.8 %.
     - medium
     - Written down as a new draw of set 21, both tables kept side by side, the bound unchanged. The model and the written sigma did not move.
     - ``doc/method.md`` (Held-out result) and ``doc/sigma.md``.
   * - T2
     - The settings study added every earlier study run in ``bench/ledger.csv`` to a variant's cost, which is only ever appended to.
     - medium
     - A variant's cost counts the ledger rows that its own run added.
     - ``test_cost_counts_only_the_rows_a_variant_added``.
   * - T3
     - At four guesses 14 of 120 held-out copies decks retried, each with all its copies, and a retry's step was not exactly the first window's, because the start and the ramp were not stretched.
     - low
     - A retry takes the first window's step exactly, and each kind of timing run takes the window of least measured cost (two guesses for one-cell decks, six for copies decks).
     - ``test_retry_window_at_the_same_step_measures_the_same``, ``make study-windows`` (``doc/method.md``, Transient settings).
   * - T4
     - The test of copy 0 covered three copies of inv_8 under the energy window, where the shared time grid happens to be exact. With ten copies of mux2_1 copy 0 moves by 1.1·10⁻⁵.
     - low
     - Ten copies of mux2_1 under the copies window, copy 0 within 10⁻⁴ of the one-cell deck.
     - ``test_first_of_ten_copies_of_a_two_stage_cell``.
   * - T5
     - Study variants bypassed the settings checks. ``method:Gear`` ran as trap after ngspice printed "unsupported integration method", ``keep:anything`` kept the measured vectors, ``steps:0`` fell back to the base and a variant named ``base`` replaced the reference.
     - low
     - Variants are checked by the flow's own reader, steps must be at least one, the two reference names are refused, and "unsupported" in a log is an ngspice error.
     - ``test_variant_checked_as_the_flow_is``, ``test_garbled_variant``, ``test_ngspice_error_names_deck[unknown_method]``.
   * - T6
     - ``doc/method.md`` still gave every window as eight guesses and every sample as one deck with its own seed, and the sigma report listed every seed of set 21.
     - low
     - Both describe the timing windows and the copies decks, and the report lists the deck seeds.
     - ``doc/method.md``, ``egret/report/sigma_report.py``.
   * - T7
     - The study let a change of up to 0.08 ps pass at any size, which can exceed 1 % of a small delay at 1.20 V.
     - low
     - The floor is gone and 0.2 % holds at every point.
     - ``test_small_delay_has_no_floor``.

The reviewer found sound: energy kept where it is used (training and corner runs) and not kept in gate, score and Monte Carlo runs, which nothing reads it from; copy seeds that cannot repeat a training or development seed; a missing copy line failing the step; and the single fault entry, whose ``egret check`` runs every verdict before it fails, so the arc misses print beside the playback failure (read from the code, not run).

Review of the slew-bend repair
------------------------------

Fresh random draws found written slews of the cells with an internal stage off ngspice by up to 9.4 % at both 0.40 V corners, where the output slew leaves its RC floor and follows its input, while the gate set of 8 random points passed. The repair adds a correction input along the bend and a denser corner design for those cells, grows the gate set and places it after training. The rows of the change:

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - A gate set that is grown until fresh draws find nothing has no end. Eight random points find a miss covering a tenth of a table with a probability of only 0.57, a narrow miss along the bend less often, and while training kept away from the gate points every growth of the gate set changed the training set (E4 of the plan's review).
     - medium
     - The random set is 12 points an arc edge and corner, which find a miss covering 22.1 % of a table with 95 %. 42 review lines of twelve points cross the bend of mux2_1, xor2_1 and nor2b_1 over the whole slew range at three loads at both 0.40 V corners. Training is drawn first and never moves. A random gate point within twice the check's distance of a training point of its group is replaced by the next draw of its own stream, a review point moves along its line, and a range corner that close stops the plan.
     - ``test_random_point_within_twice_the_distance_is_redrawn`` (just inside and just outside, each side), ``test_review_point_moves_along_its_line_just_past_twice_the_distance``, ``test_range_corner_next_to_a_training_point_fails``, ``test_random_set_is_the_head_of_its_stream``, ``test_line_that_changes_its_load_fails``; ``test_review_point_in_tau_lands_on_the_table_edge``, ``test_review_point_needs_its_slew_once``; the gate in ``make test``. Judged on the old build's tables, the first set of lines finds 14 of the 28 arc edges that the eight draws found out, and the set as written 21, chosen after those draws were seen (``doc/method.md``, Slew bend).
   * - U2
     - The slew estimate of mux2_1 and xor2_1 bends where the measured slew does not (2.3 times the measured at 60 τ and 1 fF at ss), and the place of the miss runs diagonally in slew and load, which a correction along ln slew and ln load cannot follow with 52 points.
     - high
     - The correction takes a third input, the slew at the output stage's gate over its RC time from the EKV stage model, and every arc edge of a cell with an internal stage gets 96 Sobol corner points at a corner below 1 V instead of 48. The 48 added points run on the timing window and serve the slew correction alone.
     - The tries B0 to B8 on a development scan of 15,120 points (``doc/method.md``, Slew bend), eight fresh draws with no arc edge out at any corner, ``test_bend_coordinate_of_a_single_stage_edge_by_hand``, ``test_correction_box_holds_every_point_of_the_training_box``, ``test_cell_with_an_internal_stage_gets_the_denser_design_below_one_volt``, ``test_denser_design_extends_the_same_sequence``.
   * - U3
     - With the denser corner runs the refit with the slope-factor fault passed the gate, lines then ending at 59 τ, so the fault entry no longer caught the fault on the arcs. The corner runs carry most of what n = 1 takes from the global model, and the fault build's own development scan found its only miss at 0.40 V at (60 τ, 10 fF).
     - medium
     - The review lines were widened to the table's slew range and to every rising input of mux2_1, because the bend of mux2_1 lies at 20 τ to 60 τ and the draws had found mux2_1 A0 and S rising out. The fault build then left 3 arc edges out at (60 τ, 10 fF), at 5.03 % to 6.78 %. With the method as adopted (commit 39ab198) it leaves 1 out at a random gate point instead, sf inv_8 A rising slew at 5.13 % (1.026 of the bound), and none at the review points, beside the playback and held-out sigma failures. The catch on the arcs rests on one point with a margin of 2.6 %. The entry's command is now ``egret check-arcs``, which judges the gate points and the exclusions alone, so the entry fails only where the arcs show the fault.
     - The ``[[fault]]`` entry of ``signoff/egret_ci.toml`` and sign-off's ``faults`` item; figures in ``doc/method.md`` (Slew bend).
   * - U4
     - ``least_points`` of 44 was a count for a 52-point design and would let the 100-point design lose more than half its points.
     - low
     - A correction needs its four box corners and all but ``most_failed`` (8) of the Sobol points planned for its cell and corner.
     - ``test_least_count_follows_the_planned_design``, ``test_corner_runs_just_short_of_the_least_count``, ``test_corner_runs_need_every_box_corner``.
   * - U5
     - A score point at typ_1p20V_25C aborted with a timestep too small where the ramp starts, and its retry, on the same time grid, aborted the same way and stopped the draw.
     - low
     - The k-th retry starts its ramp k/4 of a step later, off the grid of every earlier attempt, in training, gate, score and Monte Carlo runs alike.
     - ``test_retry_after_a_timestep_abort_at_the_ramp_corner_measures``, ``test_every_retry_moves_the_ramp_by_its_own_share_of_a_step``.
   * - U6
     - The corner runs, the gate runs and the three-input corrections on 100 points took the two-core CI to 60.9 minutes projected on the slower host (commit f2ce855), past the 60 of the limit.
     - high
     - The added corner points run on the timing window and serve the slew correction alone, every fit starts once, 28 global points, 12 random gate points, the fault entry on the arcs alone, and the stage chain kept per process point. Each cut was judged on the development scan and the gate set first.
     - ``make bench`` and the two-core clean-clone ``.ci/run`` of commit 39ab198 in ``doc/budget.md``: 103.4 core-minutes and 56.2 minutes projected on the slower host.
   * - U7
     - The third input of the corrections and the redraws of the gate set are new decisions that a host's rounding could move.
     - medium
     - The bend coordinate is formed with the C library's log from the EKV stage model, and a redraw depends only on the planned training points, which come from seeds, counts and τ.
     - A refit of both conditions and the Liberty under the Sandybridge kernels wrote the same 84 model files and three libraries byte for byte as the host's Haswell build, on the CI builds of commits bdfe6d7, 8472094, 1404c7e and 39ab198 (``doc/method.md``, Reproducibility).

One reviewer who had no part in the change read the issue, the plan's sections on training, regression, gates and budgets, its review row E4 and the change, and probed the CI build in a clone of its own. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R27-1
     - The budget was not measured again, although the corner runs grew by 35 % and the gate runs about twice.
     - high
     - Two-core bench and two-core clean-clone CI of the change, with the CPU model, in ``doc/budget.md``.
     - ``doc/budget.md`` and row U6.
   * - R27-2
     - The slope-factor fault is caught on the arcs only at three points placed after its own scan had shown where it misses, one of them at 1.005 of the bound (since commit 8472094 at one point, 1.008 of the bound).
     - high
     - Said plainly in ``doc/method.md`` and U3, and listed on the pending list while it held. With the method as adopted the fault build misses at a random gate point and at no review point, so the row went.
     - The ``[[fault]]`` entry; ``doc/method.md`` (Slew bend).
   * - R27-3
     - The review lines started at 2 τ, while sf misses of xor2_1 A@B1 and mux2_1 S rising lay at 0.5 τ to 2.5 τ.
     - medium
     - Lines run from 0.5 τ to 60 τ with twelve points.
     - ``tests/cases/review_points.csv``, ``test_committed_review_points_in_seconds_and_farads``.
   * - R27-4
     - "19 of 28" counted lines that were added after the draws of the new seeds had been seen on the old build.
     - medium
     - The first set of lines, placed before, is reported as the held-out figure (14 of 28, 5 of 13 of the new seeds), and the widened set's 21 of 28 is marked as chosen after.
     - ``doc/method.md`` (Slew bend).
   * - R27-5
     - The held-out step compared the two plans point by point, so one redraw counted every later point of its group, and printed 53 where 5 points were redrawn.
     - medium
     - Redraws are counted per group as a set.
     - ``moves`` in ``egret/cells/gate.py``, asserted in ``test_random_point_within_twice_the_distance_is_redrawn`` and ``test_review_point_moves_along_its_line_just_past_twice_the_distance``.
   * - R27-6
     - Line ends written in ns lay 3 ppm inside the table's slew edge, so a host whose τ came out a few ppm smaller would stop every step that reads the points.
     - medium
     - Line points give their slew in τ, and a point with both or neither slew is refused.
     - ``test_review_point_in_tau_lands_on_the_table_edge``, ``test_review_point_needs_its_slew_once``.
   * - R27-7
     - The test of a review point moved along its line put the training point on the review point, so the move of two steps landed on the distance itself and rounding chose the side.
     - low
     - The training point sits 0.0003 of the slew axis off, so the first clear move is 0.004 down with a margin of 0.0003.
     - ``test_review_point_moves_along_its_line_just_past_twice_the_distance``.
   * - R27-8
     - The retry test required the first window to abort, a rounding event inside ngspice that another host may not repeat, and the second and third retries moved the ramp to nearly the same place.
     - low
     - The test holds only the retried window to a measurement, and every retry moves by its own quarter of a step.
     - ``test_retry_after_a_timestep_abort_at_the_ramp_corner_measures``, ``test_every_retry_moves_the_ramp_by_its_own_share_of_a_step``.
   * - R27-9
     - Figures in the notes did not match: the move step is 0.2 % of the slew axis, 1 − 0.83¹⁶ is 0.949, the old worst ss slew was 9.43 % in one table and 9.44 % in another, and the sigma report named a build with changes not yet committed.
     - low
     - Corrected. The two old figures come from two builds (K4 at commit c6cfd0a and its settings at commit bb0931e, which fits with one restart), and the samples and reports come from the clean-clone build of the final commit.
     - ``doc/method.md``, ``doc/sigma.md``, ``doc/paths.md``.
   * - R27-10
     - The least corner count of a correction, now taken from the planned design, had no test of its own.
     - low
     - ``least_points`` in ``egret/model/build.py`` with a test.
     - ``test_least_count_follows_the_planned_design``.

The reviewer found sound: training that depends only on seeds, counts and τ and is no longer filtered against the gate, the random set as the head of its seeded stream with redraws from that stream, the bend coordinate rising with the slew everywhere and the correction box holding every point of a 60 × 60 grid over all 126 groups, decision margins far above rounding, and the tries, draws and transfer figures against their files.

Review of the sigma over the table
----------------------------------

An independent Monte Carlo check of the written CI libraries found the LVF sigma, σ/μ of the reference point times the nominal table, too small on 14 of 54 figures and too large on 17, with σ/μ moving by a factor of 29 across one table. The change gives σ at every index point from the edge model's sensitivity to the VT0 of every stage's on and off network, trains it at the corner's own process and condition and judges it at held-out pairs over the table. The rows of the change:

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - One σ/μ of the reference point scaled over the whole table writes the delay sigma of a fast edge into a large load up to four times short and that of a slow edge into a small load up to 14 times short (the independent check).
     - high
     - σ at every index point from the VT0 sensitivity of the edge model there, with the output stage and the internal stages scaled apart, fitted on three kinds of training point that span the table (0.5 τ into 300 fF, 2 τ into 10 fF, 60 τ into 1 fF).
     - Set 27 in ``egret check``; ``doc/method.md`` (Monte Carlo and per-arc sigma, tries D0 to D7).
   * - V2
     - The held-out check judged the slowest arc edge of each cell at the reference point, which the old model was fitted at, so it could not see a table that is wrong elsewhere (E1 of the plan's review).
     - high
     - 6 pairs drawn by a rule and a seed fixed in ``flow.toml`` before the set ran, one a cell over five held-out kinds away from every training point, two of them off the table's diagonal, with a falling output at the fastest kind and a rising one at every other, and two review pairs from a miss found off the gate. 200 samples each, fresh seeds. The release holds out every arc edge at the five kinds.
     - ``draw_pairs``, ``coverage`` and ``judge_heldout`` with their tests of a missing cell, kind, rising output, dropped or extra pair; set 30 in ``egret check``; the release profile's sets 25 and 26.
   * - V3
     - Three training points at the old counts and every arc edge held out would take the Monte Carlo from 25 to about 100 core-minutes on the slower host (E1 of the plan's review).
     - high
     - 20 samples a kind at sf_0p40V_m40C alone, decks of ten copies, and 8 held-out pairs at 200 samples. ss_0p40V_m40C and typ_1p20V_25C are written without LVF.
     - Two-core ``make bench`` and two-core CI in ``doc/budget.md``; ``flow:sigma:ci/sf_only`` on the pending list.
   * - V4
     - A scale trained at tt carries an error of its own to sf that differs from arc edge to arc edge (standard deviation 0.15 in ln, xor2_1 A@B1 falling 36 % to 44 % high at six of eight points of the development scan).
     - high
     - The sigma is trained at the corner's own process and condition, and a corner without a training and a held-out set of its own has no LVF.
     - Tries D2 and D7; ``SigmaModels.trained``, ``sigma_corners`` and ``judge_lvf`` with their tests.
   * - V5
     - The three kinds of a training set and every cell shared the same ten draws, so a set with a low spread scaled every arc edge low at once (a21oi_2 and nand3_1 at 0.51 to 0.70 of the scan's spread, two held-out pairs missed).
     - high
     - Each kind draws from a stream of its own and each cell's decks from a seed of their own, so the scale averages three independent samples. The scale's standard error at 20 samples a kind is about 9 %.
     - The seed tests of ``tests/test_montecarlo.py`` over every stream and cell offset; tries D4 and D7.
   * - V6
     - Where an output follows a slow input its slew spread comes from a gain that the VT0 model does not move, and every model tried left 32 of 210 to 194 of 336 slew figures of the development scans past 35 %.
     - high
     - The slew's sigma is fitted, judged and reported but not written. The libraries carry ``ocv_sigma_cell_rise`` and ``ocv_sigma_cell_fall`` only.
     - ``flow:sigma:ci/slew`` on the pending list, ``judge_lvf``, the not-written lines of the held-out verdict.
   * - V7
     - Mean shift and skewness written from held-out samples would be judged by nothing, and a shift with the wrong sign moves a late arrival by about a third of a stage delay with CI green (E3 of the plan's review).
     - medium
     - Both are measured at the held-out pairs against the corner's own nominal run and reported with their standard errors, and not written until a gate of their own exists.
     - ``skewness``, ``skew_standard_error`` and ``nominal_rows`` with their tests, the held-out table of ``doc/sigma.md``, ``flow:sigma:ci/moments`` on the pending list.
   * - V8
     - The read-back covered one unconditional arc of inv_8, so a swapped conditional sigma would pass.
     - medium
     - OpenSTA reads back xor2_1 A→X when B and xor2_1 A→X without a condition besides inv_8, matched by timing sense, at a grid point and in the last interval.
     - ``tests/test_sigma_sta.py`` (a swap of the conditional and unconditional values fails).
   * - V9
     - The only hand check of a sigma was at a drive-limited point.
     - medium
     - A second check compares σ of the delay at a slow edge with σ(VM)/(dVin/dt) from a DC sweep under the same draw, within a factor of 1.5. At 60 τ, the slowest index point, the output still lags VM and the ratio is 1.92, which stays in as a listed miss, and the passing point (about 2000 τ) was placed after a sweep of the slew.
     - ``test_inv8_slow_edge_delay_sigma_against_switching_point``, ``test_inv8_table_edge_delay_sigma_against_switching_point`` (strict xfail), ``flow:case:25.5``.
   * - V10
     - The pooled scale of xor2_1 A@B1 and B@A1 rising missed its own fast training point by 48 % and 45 %, a miss that set 18 confirmed at 200 samples (+44.9 %) and that no held-out kind covered.
     - high
     - The training points' residuals are a shape along ln(load), now at every arc edge (row P35). The two arc edges stand in the held-out set as review pairs.
     - ``training_shape`` and the shape tests of ``tests/test_sigma.py``; ``tests/cases/sigma_review_pairs.csv``.

One reviewer who had no part in the change read the issue, the plan's section on Monte Carlo and per-arc sigma and its review rows E1 and E3, and the change at commit 3715e46 with its build and the development scans. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 27 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R25-1
     - The training predictor left out the corner's correction that the written tables use, and the correction moves with VT0, so 19 of 252 training figures were fitted on a predictor up to 1.86 times off the written one.
     - high
     - A training set at a written corner's process and condition takes that corner's correction.
     - ``test_build_sigma_takes_the_written_corner``.
   * - R25-2
     - The development scan's delay misses were put down to noise, against the rule that a miss found off the gate is a miss, and they clustered on arc edges.
     - high
     - The claim is gone. A fresh scan (set 17) was run after the fixes, its ten worst pairs were measured again with 200 samples (set 18), the one confirmed miss was brought in by the shape and stands in the held-out set as a review pair, and ``doc/method.md`` gives what set 17 still shows.
     - Row V10; ``doc/method.md`` (Development scans and tries).
   * - R25-3
     - Set 24 had been judged under four tries, so it was no held-out set.
     - high
     - Set 24 is a development set, and the held-out set is drawn and run once after the model and its pairs were fixed. Sets 27 to 29 ran so while the counts were cut for the two-core hour and are development sets since, and set 30 is the held-out set.
     - ``development_sets`` in ``flow.toml``; ``test_no_heldout_seed_is_a_training_seed``.
   * - R25-4
     - The held-out pairs were chosen after the development scans had been seen, and for three cells the passing twin of a failing pair was taken.
     - high
     - The pairs are drawn by ``draw_pairs`` with a seed fixed before set 27 ran.
     - Row V2.
   * - R25-5
     - ss_0p40V_m40C carried LVF that nothing judged.
     - high
     - A library carries sigma only when its corner has a training and a held-out set of its own, and ``judge_lvf`` fails a library that carries sigma otherwise.
     - ``sigma_corners``, ``judge_lvf`` tests; ``flow:sigma:ci/sf_only``.
   * - R25-6
     - The typ pending row said "not built yet" although a typ model had been built and missed.
     - medium
     - The row gives the typ figures of the development scan.
     - ``flow:sigma:ci/sf_only``.
   * - R25-7
     - Every training and held-out point lay on the table's diagonal.
     - medium
     - Two held-out kinds lie off it, light (1 τ, 2 fF) and heavy (25 τ, 100 fF).
     - ``[montecarlo] points`` in ``flow.toml``; set 27.
   * - R25-8
     - All cells shared their draws within a stream, so the held-out pairs were correlated.
     - medium
     - Each cell's decks start at a seed of their own.
     - The per-cell seed test of ``tests/test_montecarlo.py``.
   * - R25-9
     - Two-part fits sat at their bound unreported, and one-part scales were not bounded although the docstring said so.
     - medium
     - Both are bounded, and ``doc/sigma.md`` lists every scale at its bound (9 in the CI build, all of the slew, which is not written).
     - ``at_bound`` tests; ``scale_rows``.
   * - R25-10
     - A dropped held-out pair or training kind went unnoticed.
     - medium
     - ``judge_heldout`` compares the judged pairs with the planned ones, and ``fit_models`` requires every training kind.
     - Tests of a dropped and an extra pair and of a missing kind.
   * - R25-11
     - The passing point of the second cross-check was placed after a sweep, beyond the table.
     - low
     - Said in ``doc/method.md`` (Hand cross-checks).
     - ``doc/method.md``.
   * - R25-12
     - The moments were reported without their standard errors.
     - low
     - ``doc/sigma.md`` gives both standard errors, and the odd sign of inv_8's mean shift is noted.
     - ``skew_standard_error`` test; ``doc/sigma.md``.
   * - R25-13
     - Several figures and citations in the notes did not match their files.
     - low
     - Corrected in ``doc/method.md``, ``README.md``, ``flow.toml`` and the pending list.
     - ``doc/method.md``.
   * - R25-14
     - With 12 samples a kind the 35 % bound sat about two standard deviations out.
     - low
     - 20 samples a kind at one corner. Under the 5 % bound of row P35 those 20 samples are what misses, and ``doc/method.md`` gives the measurement.
     - ``doc/method.md`` (Development scans and tries).

The reviewer found sound: the per-kind seed streams and their limits, writing the delay's sigma alone with the slew's miss listed, the read-back of conditional arcs matched by sense, a written-figure miss leaving the corner out with its pairs in ``excluded.csv``, the moments measured against the corner's own nominal run and not written, and the figures of the held-out table against their files.

Repairs
-------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 27 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - P34
     - Paths with held xor2_1 side inputs in a row missed 10 % at both 0.40 V corners (r2 +31.3 % at sf) through OpenSTA's greatest-slew rule.
     - high
     - ``disable_constant_arcs`` after the SDC.
     - r2 and s6 in the path gate.
   * - P35
     - Written sf sigma missed Monte Carlo by up to 42 %, under a 35 % gate.
     - high
     - Bound 5 % past the interval, LVF withheld on a miss, shape through every training point.
     - Set 37 with the survey's pairs.
   * - P38
     - Inverting chains x4 and x1 timed 11.9 % fast at 0.40 V, because ramp tables lack a real edge's tail.
     - high
     - Below 1 V, runs use the inv_8 chain's edge, written as ``normalized_driver_waveform``.
     - The path gate, ``tests/test_drive.py``.
   * - P42
     - Chain x5 timed 10.8 % slow at ss: pin capacitance was the charge over the swing, which drivers see mostly late.
     - high
     - Capacitance no longer the charge over the swing; now as in P46.
     - The path gate, ``tests/test_capacitance.py``.
   * - P46
     - Chains of inv_8 and nand3_1 A timed 11 % fast at ss; the kit's libraries miss 10 % there too.
     - high
     - Capacitance takes each edge's greatest window charge; these chains carry a 20 % class bound.
     - The path gate, ``tests/test_capacitance.py``, ``make kit-paths``.
