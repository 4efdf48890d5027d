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
     - Not built yet (Monte Carlo comes with the LVF slice), listed as ``flow:sigma:ci/*``.
   * - 3
     - A 20 % sigma gate fails on sampling noise (nor2b_1 at ss_0p40V_m40C, σ/μ 0.29).
     - high
     - Spread of ln(figure), pooled model, 35 % in CI and 20 % at release.
     - Not built yet, listed as ``flow:sigma:ci/*``.
   * - 4
     - One deck per point paid a model load each, an 80 ns window could not hold a 52 µs fall, and the arc count was short.
     - medium
     - One deck per cell, condition and process point with ``alter``, windows sized from τ and the arc, 42 conditional arc edges.
     - ``test_guess_time_grows_with_load_and_stack``, ``test_timing_stops_after_the_ramp``, ``test_mux2_select_and_xor2_states_match_verilog``; the CI build ran 2304 points with none failed. We hold each condition in its own deck, so no ``option temp`` is used and its test is not needed.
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
     - Not built yet (the fault comes with the six-cell slice), listed as ``flow:fault:ci/drop_slope_factor``.
   * - 8
     - The EKV 2.0 threshold mixed with the charge-based gm/ID law gave 22 to 34 % playback error.
     - medium
     - Charge-based EKV 3.0 with VT0 at IC = 0.61.
     - ``test_threshold_inversion_coefficient``, ``test_slope_factor_matches_swing`` and the playback gate in ``egret check`` (worst 21.6 %, CI build).
   * - 9
     - A cell left out at a corner makes OpenSTA warn on every path that holds it.
     - high
     - A path with a part left out is not timed there and names the pending row.
     - Not built yet (paths), listed as ``flow:path:ci/*``.
   * - 10
     - Yosys's default ABC script crashes on a library with no 2-input gate or buffer.
     - high
     - ``synth/map.abc`` with the classic mapper.
     - Not built yet, listed as ``flow:mapping:ci/*``.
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
     - ``make bench`` and ``doc/budget.md``.
   * - R3
     - A left-out arc keyed under the configuration's name fails sign-off, and an unknown check name ends in SIGNOFF ERROR.
     - high
     - Cells and corners keyed as sign-off asks, arcs and other parts under ``flow:``.
     - The CI sign-off run, which ends SIGNOFF OPEN with nand3_1 A left out at sf_0p40V_m40C under a ``flow:arc:ci/...`` row.
   * - R4
     - The exclusion check would fail on rows the plan needs, and a name prefix would let ``egret`` claim ``egret_ci`` rows.
     - medium
     - Compare ``excluded.csv`` with the own configuration's exclusion rows only, both ways.
     - ``test_exclusion_without_a_row_fails``, ``test_extra_row_of_the_own_profile_fails``, ``test_rows_of_the_other_profile_are_ignored`` and the rest of ``tests/test_check.py``.
   * - R5
     - Held-out Monte Carlo seeds repeated the training draws.
     - medium
     - Seeds ``base + 1000·set + sample index``.
     - Not built yet, listed as ``flow:sigma:ci/*``.

Feasibility runs
----------------

F1 to F3 measured the method on nand3_1 A to Y before any building and set the per-condition regression, the statistical process points, the physics estimates and active learning. The CI build repeats their central measurement on two cells: at unseen points the worst delay error is 2.3 % at typ_1p20V_25C, 1.6 % at ss_0p40V_m40C and 4.0 % at sf_0p40V_m40C, and the nand3_1 A arc at sf misses the 5 % bound on rising slew (6.05 %), as F3's transfer bias predicted (``doc/method.md``).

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
     - wrong for OpenSTA 3.1
     - ``tests/test_sta_conditional.py`` times a cell with conditional arcs of 0.08 ns and 0.12 ns and an unconditional arc of 0.10 ns. With ``set_case_analysis`` on the side input OpenSTA 3.1 reports 0.08 ns and 0.12 ns for the two states, with ``sta_cond_default_arcs_enabled`` at its default and at 0, because it disables the unconditional edge by constant when a sibling ``when`` holds. The timing script will still set the variable to 0, and the test stays.
   * - 8.3
     - Release sigma at the three strong-inversion corners is neither trained nor held out.
     - not built yet
     - Rule for the release profile: train at tt, 1.20 V, 25 °C and hold out slow_1p08V_125C under the 20 % bound. Listed as ``flow:case:8.3``.
