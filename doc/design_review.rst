Design review findings
======================

The architecture was read once for failures before any design work. This table keeps each finding with its failing case, its severity, the fix, and the test or run that now covers it. Where the fix is not built yet, the table says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The kit cards set ``gidlmod=1`` and ``igcmod=1``. An off nmos_rvt at ff carries 11.2 pA of GIDL against 4.3 pA of channel current, and INVx8_R with its input low leaks 1.6 times (tt) and 3.7 times (ff) what the channel gives.
     - high
     - GIDL, GISL, gate and edge tunnelling in both implementations, a four-terminal module, sweeps that record ``ids``, ``igidl``, ``igisl``, ``igcs``, ``igcd``, ``igs`` and ``igd`` of the BSIM-CMG instance, and a fit of each to its own current.
     - ``test_sweep_record`` and ``test_balance_holds`` (currents read apart and summed back). The fit's GIDL, gate and edge stages run on all 18 kit cards from -40 to 125 C, and the device fit report gives the unseen GIDL, gate and off-current errors of each of the 11 committed cards. signoff's leakage items and the own leakage check cover INVx8_R at tt and ss and INVx8_SL at ss.
   * - R2
     - INVx8_R at tt with 80 ps and 46.08 fF is 51.8 ps by a straight ramp and 56.4 ps by the kit's driver waveform.
     - high
     - The characteriser drives inputs with the unnamed ``normalized_driver_waveform`` read from the kit header and writes the same groups into the merged header.
     - ``test_deck_pwl_matches_written_header``, ``test_pwl_matches_written_header`` and ``test_named_waveform_must_equal_the_unnamed_one``. The grid run gives 56.42 ps at 80 ps and 46.08 fF with BSIM-CMG, the waveform's figure.
   * - R3
     - A CI configuration that builds only tt leaves ``ff/present`` and ``ss/present`` open for ever.
     - high
     - The CI sample is characterised at all three corners.
     - ``signoff/asap7_ci.toml`` builds INVx8_R at tt and ss and INVx8_SL at ss, and ``test_a_cell_is_built_where_its_flavour_library_is_listed`` holds which cell make builds at which corner. Not built at ff, where FF nmos_rvt, pmos_rvt and nmos_slvt miss the device gate, nor INVx8_SL at tt, where TT nmos_slvt misses it. ``ff/present`` and ``INVx8_ASAP7_75t_SL/tt/present`` stand in ``signoff/pending`` with the cards' figures.
   * - R4
     - ABC cannot map a library that lacks a two-input NAND or NOR.
     - medium
     - NAND2xp33 and NOR2xp33 in every flavour and corner, and a Yosys mapping of every merged library.
     - Not built yet: ``quvana:check:yosys-mapping`` stands in ``signoff/pending``.
   * - R5
     - At V_ds = 0, θ of eq. 11b has no effect, so the charge partition is never fitted. C_gd of nmos_rvt at V_gs = 0.7 V falls from 32.8 aF to 11.8 aF as V_ds goes to 0.7 V.
     - medium
     - C-V at V_ds = 0, VDD/2 and VDD with the signal on the gate and on the drain, and a charge-partition stage.
     - ``test_charge_partition_moves_with_drain_bias`` reproduces the quoted C_gd and C_dg. The partition stage fits C-V at VDD/2 and VDD, the joint refinement fits C-V at every V_ds and fit temperature, and the device fit report gives the unseen C-V error at each V_ds of each committed card.
   * - R6
     - An nmos with its drain terminal at 0 V and source terminal at 0.35 V carries 31.9 µA. Referring the charge to the given source is 17 times off.
     - high
     - The virtual source sits at the lower-potential end by a smoothed sign of V_dsi.
     - ``test_drain_on_the_rail_is_the_virtual_source``, ``test_gummel_symmetry_numpy``, ``test_gummel_symmetry_compiled_module``, reversed points in the agreement check and in the unseen set (``test_reversed_points_are_unseen_on_even_indices_too``).
   * - R7
     - Eq. 9b as printed gives q_min above q_topx in subthreshold, and NumPy returns NaN for every off device.
     - high
     - The guarded form q_min = q_topx - a·(sqrt(1 + 2·q_topx/a) - 1) with a = C_eff·V_dsat1.
     - ``test_minimum_charge_and_saturation_voltage`` from V_gs = -0.3 V at -40 and 125 C.
   * - R8
     - ngspice's default abstol of 1 pA gave 2.27e-13 A and 7.60e-13 A for one subthreshold point in two decks.
     - high
     - Sweep and agreement decks set abstol at most 1e-18, reltol at most 1e-8 and vntol at most 1e-12, and read the device's own values.
     - ``test_every_deck_sets_tolerances`` and ``test_subthreshold_point_against_tight_deck``. Below the solver's floor BSIM-CMG's own channel current stops following the gate near 1e-15 A, so channel residuals and errors count from 1e-14 A (case T1).
   * - R9
     - A sky130 device is a subcircuit call with a width and a body that is not its source.
     - medium
     - Device width from the parameter table per kit, a body terminal, a V_sb term held at zero for ASAP7.
     - ``test_fin_width``, ``test_held_terms`` (the V_sb term held at zero). Subcircuit replacement for sky130 waits for that release.
   * - R10
     - Five full rebuilds of the sample for the faults alone take 36 minutes on 2 cores.
     - high
     - Each fault rebuilds one cell at one corner, refined grids are committed, and CI is timed on two cores.
     - Each ``[[fault]]`` in ``signoff/asap7_ci.toml`` rebuilds one cell at one corner from the committed grid, INVx8_R at tt or INVx8_SL at ss, and the four took 339 s in the CI run of commit d925235. CI time on two cores is in the closing note of the landing.
   * - R11
     - The full library is about 19 CPU-hours.
     - high
     - One flavour an issue, runs that resume from the cache, stop times from neighbouring entries and a speed benchmark.
     - The full library is not built yet. Stop times from neighbouring entries (``test_neighbour_takes_the_next_smaller_load``) and the cache (``test_cache_hit``, ``test_cache_miss_after_include_changes``) are built.
   * - R12
     - A 5% device median plus 2.5 ps of interpolation can miss the 5% or 2 ps cell bound.
     - high
     - Grid refinement at 1% or 0.4 ps, a 95th percentile and C-V error at each V_ds in the device report, and a cell playback.
     - ``test_refine_limit`` (1.01% added, 0.99% not) and the committed grid, the 95th percentile and C-V per V_ds in the device fit report. The cell playback is not built yet and stands in ``signoff/pending``.
   * - R13
     - A count budget sized on a guess ends the fit unconverged.
     - medium
     - A benchmark measures one evaluation, and the budgets are set from it and recorded.
     - ``quvana/fit/benchmark.py`` with ``test_budgets_just_past_the_allotment_fail`` and ``test_a_stage_out_of_budget_fails_naming_card_and_stage``. The budgets are set at least twice the largest count that any of the 18 cards took over five temperatures, and the device fit report gives each committed card's evaluation time, budgets and evaluations used.

Second review cases
-------------------

A second reading of the architecture gave three more cases. Each held for the architecture as written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - covered by
   * - 1
     - The architecture subtracted the load's C·VDD² from the internal energy of both edges. INVx8_R at tt with 368.64 fF then writes about -181 fJ on the falling edge, and a power tool reports almost nothing for a cycle that draws over 181 fJ.
     - The characteriser subtracts C·VDD² only when the output rises, and an own check compares rise plus fall energy plus one C·VDD² with a full cycle simulated apart with BSIM-CMG, within 5%.
     - ``quvana.char.energy`` in ``make own-checks``, with ``tests/test_char_energy.py``. A table with C·VDD² also taken off the falling edge misses by 71% and 99% at the two points.
   * - 2
     - A 30 mV threshold shift has no flow and no check. Every gate compares unshifted cards, so a VS card that misses the change in delay passes.
     - n and p threshold offsets as characterisation inputs with their own output path, and a bound on the change in delay of a cell at tt against BSIM-CMG shifted by the same amount.
     - ``python -m quvana.char --dvt-n --dvt-p --vth-scale`` writes under ``build/lib/whatif``, and ``python -m quvana.char.whatif`` in ``make own-checks`` holds each delay change of INVx8_R at tt under +30 mV on both devices within a fifth of BSIM-CMG's or 0.5 ps, at a grid point and a point between grid points, with BSIM-CMG's ``phig`` moved until its own extracted V_T moves 30 mV. ``python -m quvana.fit.threshold`` holds the device changes of I_on and of the current at V_gs = VDD/2 to the same fifth. Tests: ``tests/test_char_whatif.py`` (each bound just inside and just past) and ``tests/test_fit_threshold.py`` (the matched V_T within 1 mV for n and p). AOI222xp33_R is not characterised, so ``quvana:check:threshold-shift`` stays in ``signoff/pending`` for it.
   * - 3
     - Input capacitance is compared with BSIM-CMG only on the CI sample, so 16 of the 24 released cells never are.
     - At a release, the input capacitance check runs on every cell, flavour and corner of ``signoff/asap7.toml``, and a cell that misses is left out and listed.
     - Not built yet. ``quvana:check:release-pincap`` stands in ``signoff/pending``.

Failed runs and wrong input
---------------------------

Trying the build as a new user would, on a fresh clone and with bad input, gave these cases. Each was reproduced on the build before its fix, and each test fails on that build and passes now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - case
     - failing case
     - severity
     - fix
     - test
   * - F1
     - A deck with ``Bx a 0 V=v(a)+1`` and ``Rx a 0 1k``, run with ``op``, returned ``v(a) = -1e15`` and was cached. ngspice 45 fails gmin and source stepping, falls back to a transient operating point, prints a value and exits 0. A node held only by capacitors does the same with ``strict_errorhandling`` set. The truth, leakage and agreement decks all use ``op``, and leakage had no sign check.
     - high
     - The runner fails on a singular matrix, a failed gmin or source stepping and a transient operating point. The cache key holds the rules that accepted a run, so a result cached under older rules runs again. Leakage must be finite and not below zero, pin capacitance finite and positive, every arc figure finite, and VDD must not take energy back over an entry's two edges.
     - ``test_failed_operating_point`` (both decks), ``test_result_accepted_by_older_rules_runs_again``, ``test_supply_fed_back_fails``, ``test_supply_must_not_take_energy_back`` and ``test_non_finite_figure_fails``.
   * - F2
     - ``make liberty CONFIG=signoff/asap7_cl.toml`` printed two tracebacks, ran empty loops and exited 0, and so did ``own-checks`` and a configuration without a ``lib`` corner. A configuration with ``kit = "nokit"`` built ASAP7.
     - high
     - ``quvana.config`` reads the configuration with its includes and stops make with a message when it cannot be read, is empty, names an unknown kit, lists no cell or builds no corner. Make passes the configuration's kit to every command, which loads it by name.
     - ``test_make_stops_on_a_bad_configuration`` (four cases on four goals) and ``test_configuration_that_cannot_be_built``.
   * - F3
     - With ``slew_upper_threshold_pct_rise : 5``, below the lower 10, the INVx8_R rise transition at 5 ps and 5.76 fF was written as 0.48 ps where 8.48 ps is right. ``nan`` read as a number, ``5_0`` read as 50, a derate of 0 ended in ``ZeroDivisionError``, and ``abs()`` hid swapped slew crossings.
     - high
     - The header reader takes numbers by a strict decimal pattern and checks every threshold (between 0 and 100, lower below upper), the derate (above 0, at most 1) and every unit when it reads the header, naming the file and line. A slew is timed with its sign and fails when it is not positive.
     - ``tests/test_liberty_header.py`` (each limit, just past it and just inside it, and every kit header) and ``test_swapped_crossings_are_caught``.
   * - F4
     - ``--kind bsimcmg`` wrote the same ``build/lib/tt/INVx8_ASAP7_75t_R.lib`` as the VS run, and merge globbed ``*_R.lib``, so a stale cell went into the library.
     - high
     - Only the VS cards write ``build/lib/CORNER``; another kind writes under its own folder. Each cell file names the model that made it, and merge takes exactly the configured cells, refusing a missing file and a cell made by another model.
     - ``test_bsimcmg_library_has_its_own_folder``, ``test_command_line_merges_only_the_configured_cells``, ``test_command_line_names_a_missing_cell_file`` and ``test_cell_made_by_another_model_is_refused``.
   * - F5
     - The device fit report printed pass or fail and returned 0 either way, and ``make check`` never ran it.
     - high
     - ``python -m quvana.fit.gate`` evaluates every committed card on each unseen set and fails above a 5% median in strong inversion, and ``make check`` runs it. The fit writes no card that misses the gate.
     - ``test_a_card_just_past_the_limit_fails_and_one_just_under_passes`` (5.05% and 4.95%), ``test_the_worst_set_decides_in_either_order``, ``test_the_gate_command_passes_under_and_fails_past_the_limit``, ``test_the_fit_writes_no_card_that_misses_the_gate`` and the ``device-gate`` step of ``make check``.
   * - F6
     - ``python -m quvana.fit.sweeps --process TT --card nokit_rvt --variant intrinsic`` printed a traceback. Run as a script, the module's ``SweepError`` was another class than the one that the card copies raise, so neither its own handler nor the command line's caught it.
     - medium
     - The script runs the imported module's ``main`` with that module's error classes.
     - ``test_command_line_unknown_card_of_the_intrinsic_copy_fails_in_one_line``.
   * - F7
     - A digit changed in a file of ``build/cache/`` became a Liberty value, with exit 0. Bytes that are not UTF-8, ``[1, 2]`` and ``{"input1": "x"}`` gave tracebacks, and a truncated file failed every rerun.
     - high
     - Each cache entry holds its key, its values and a SHA-256 of both, and the cache key holds the entry's format. An entry that fails the check or cannot be read is renamed to ``KEY.json.bad``, a line names it, and the deck runs again.
     - ``test_failed_cache_entry_is_set_aside_and_run_again`` (15 garblings, the issue's five among them) and ``test_cache_entry_digest_covers_order_and_key``.
   * - F8
     - In a copy of the kit with ``phig = 4.3x2`` in nmos_rvt, the BSIM-CMG leakage check passed at 2649 pW against the real 283 pW, because ngspice reads ``4.3x2`` as 4.3.
     - high
     - The card function reads every value of a flavour's n and p kit cards with the sweeps' card reader before any BSIM-CMG run, so char, leakage, capacitance, energy, the ring oscillator, the what-if reference and the speed decks all stop on it.
     - ``test_a_garbled_kit_card_fails_naming_its_line``, ``test_garbled_kit_card_stops_a_bsimcmg_run``, ``test_garbled_kit_card_stops_the_check``, ``test_garbled_kit_card_stops_the_cycle_runs``, ``test_garbled_kit_card_stops_the_ring``, ``test_a_garbled_kit_card_stops_the_reference`` and ``test_a_garbled_kit_card_stops_the_decks``.
   * - F9
     - ``make liberty`` with ``CELLS`` or ``CORNERS`` naming nothing built, and ``make -n own-checks CELLS=NOPE``, ran empty loops and exited 0.
     - medium
     - Make stops, before it builds anything, when ``CELLS`` or ``CORNERS`` names a cell or corner that the configuration does not hold or that takes part in no build.
     - ``test_make_stops_on_cells_or_corners_that_build_nothing`` (nine cases) and ``test_make_narrows_by_cells_or_corners_alone``.
   * - F10
     - After a good build, a failed ``make liberty`` (PDK_ROOT unset or wrong, FLOW_HOME unset) left the earlier merged library that signoff reads, and a garbled fitted file left the earlier VS card file.
     - high
     - ``make liberty`` removes the merged libraries it will write before it starts, merge removes its output before it reads the cells, and the card writer removes each card file before it reads the fitted files.
     - ``test_failed_characterisation_removes_the_merged_library``, ``test_failed_merge_removes_the_merged_library``, ``test_failed_card_write_removes_the_card_file``, ``test_failed_merge_removes_the_earlier_library`` and ``test_a_garbled_fitted_file_leaves_no_earlier_card_file``.
   * - F11
     - The README's what-if command on AOI222xp33_ASAP7_75t_R failed with "7 inputs", because the port search counted the output as an input.
     - medium
     - Port directions come from n + 1 states, every port low and then each alone high, and the truth table counts inputs only.
     - ``test_aoi222_inputs_are_its_six_input_pins`` and ``test_port_states_hold_every_port_low_then_raise_each_alone``. The command ran its first arc, A1 to Y on 49 entries, before it was stopped.
   * - F12
     - A shifted run past the threshold search printed two lines, SIGTERM to a characterisation printed nothing and left a half-written file, and a VS run at ff failed with ngspice's ``Error on line 179``.
     - medium
     - Deck errors join on one line, SIGTERM and SIGINT stop the ngspice runs and print one line naming the signal, and a VS run whose card file lacks the cell's models stops first with a line naming the card that is not fitted.
     - ``test_run_all_failures_are_one_line``, ``test_shifted_failure_is_one_line``, ``test_stop_signal_ends_a_characterisation``, ``test_stop_signal_during_a_write``, ``test_cards_not_fitted_stop_a_vs_run`` and ``test_cards_not_fitted_stop_the_vs_ring``.
   * - F13
     - Five tests could not fail: BSIM-CMG against a cached copy of itself, two that asserted nothing, ``vs.evaluate`` against itself, and ``WRITTEN_MATCH`` could be 1e3. The what-if delay change had no second simulation.
     - high
     - Each now compares with an independent value (a deck the test writes, a value read back, a planted change, or a hand calculation), and a what-if delay change is compared with a separate BSIM-CMG deck at one entry.
     - ``test_bsimcmg_against_itself_passes``, ``test_value_inside_the_limit_reads``, ``test_balance_holds``, ``test_model_changes_equal_direct_evaluations``, ``test_written_entry_within_a_ten_thousandth_of_a_direct_run`` and ``test_bsim_cmg_delay_change_against_a_separate_deck``.
   * - F14
     - ``tests/test_spice.py`` waited up to 20 s for ngspice to start and slept 0.3 s before a kill.
     - low
     - The test blocks on a line that the deck writes to a FIFO after its operating point.
     - ``test_killed_run_names_the_signal``.
   * - F15
     - A failed ``--kind bsimcmg --dvt-n 1e300`` left ``build/cards/TT/nmos_rvt/phig_1e+300/``, and the speed decks printed ``-n 5 --pin 0``.
     - low
     - A card copy that fails its read-back removes what it created, and the speed line runs 20 pairs on the last core the process may use.
     - ``test_failed_card_copy_is_removed`` and ``test_the_timing_line_runs_twenty_pairs_on_a_core_of_this_process``.
   * - F16
     - Seven constants were defined twice or three times, ``GATE`` named gate tunnelling beside the gate of the device gate, ``errors.py`` held the V_T extraction, and five deck templates repeated blocks.
     - low
     - Each constant is defined once, the stage sets are ``GATE_TUNNELLING`` and ``EDGE_TUNNELLING``, the V_T extraction is ``quvana/fit/threshold_voltage.py`` and its error ``FigureError``, and the decks share ``device_sweep.sp`` and ``cell_bench.sp`` by include, rendering byte for byte as before.
     - ``test_a_shared_name_is_defined_in_one_module``, ``test_deck_renders_as_recorded`` and ``test_sibling_decks_share_their_common_lines_through_an_include``.
   * - F17
     - After the kit-card check went into the card function, the wrong-flavour fault's patch no longer applied (``Hunk #1 FAILED at 204``), and signoff ended ``SIGNOFF FAIL`` on a CI run of 93e3250. No test applied the patches.
     - medium
     - The patch is written again against the card function as it is.
     - ``test_a_fault_patch_applies_to_the_tree_and_says_what_it_is`` on every patch of ``tests/faults/``, and ``test_every_configured_fault_has_its_patch``.

Fit change review
-----------------

A measured look at the first landed fit showed parameters that fit without meaning what they say. The fit then gained an intrinsic sweep, a series-resistance stage, half-supply curves, sweeps past the supply, a safe-operation comparison and finite values to ±3 V. A reviewer with only the requirements and the changed architecture looked for checks that give the wrong verdict, and gave S1 to S5. Each holds for the build as it was before this change. The figures after the change come from ``make fit`` at TT and 25 C and the device fit report it writes, ``doc/device_fit.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - nmos_rvt at TT, -40 C and V_ds = 0.8 V gives 8.686 pA at V_gs = 0 and 8.671 pA at 0.01 V, and nmos_slvt at FF, -40 C and V_ds = 0.87 V falls from 88.9 µA at V_gs = 1.07 V to 86.6 µA at 1.22 V. A rule of non-negative g_m fails a faithful fit.
     - high
     - On the channel current the signs of g_m and g_ds are compared with BSIM-CMG's wherever its conductance exceeds 1% of the curve's largest, up to VDD + 0.45 V on the gate and VDD + 0.1 V on the drain. The fit and the device gate refuse a card that breaks it, and the joint refinement carries a sign group so that the fit cannot trade a sign for accuracy.
     - ``tests/test_fit_safe.py``, ``test_the_fit_writes_no_card_whose_conductance_signs_differ`` and ``test_the_sign_group_is_zero_on_agreement_and_grows_on_a_reversed_slope``. Both committed cards keep BSIM-CMG's signs on all 1431 (n) and 1439 (p) compared intervals.
   * - S2
     - With rdsw = 0 as a perfect intrinsic fit and rs = rd = R, the R that matches nmos_rvt at TT runs from 1765 to 3812 Ω. A stage bounded on the printed rdsw ends 10 to 20% off.
     - high
     - The resistance a side that matches is measured on each card's strong-inversion fit points from its two sweeps and bounds rs. The joint refinement fits both sweeps with the intrinsic parameters shared.
     - This fix was built and measured, and then replaced by the ``rdsmod = 0`` form of case T7, in which the VS card divides its current as BSIM-CMG does and no external-equivalent range is needed. The joint refinement of both sweeps stays.
   * - S3
     - Zeroing rdsw and rdswmin leaves the binned lrdsw term of pmos_rvt, worth 11.9% of I_on.
     - high
     - The intrinsic copy zeroes rdsw, rdswmin and lrdsw.
     - ``tests/test_fit_variants.py`` gives 11.9% more I_on from also zeroing lrdsw, and zeroing each of 20 further resistance terms changes the copy's current by exactly 0.
   * - S4
     - A card that misses a median could have its cells dropped while CI passed.
     - high
     - A missed gate fails the fit and the device gate, and so CI. A card that cannot pass is not committed and stands in ``signoff/pending`` with its median.
     - ``test_the_fit_writes_no_card_that_misses_the_gate`` and ``test_the_gate_command_passes_under_and_fails_past_the_limit``.
   * - S5
     - The I_eff points at FF and SS lie on no sweep.
     - medium
     - Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2 of the card's corner, on grids through the I_eff points, never fitted.
     - ``test_half_supply_curves_pass_through_the_effective_current_points`` at VDD = 0.63, 0.7 and 0.77 V, and ``test_half_supply_curves_are_unseen_on_even_indices_too``.

The measured look at the first fit found these, on the cards committed before this change. Each row gives the figure after it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - before
     - after
     - covered by
   * - M1
     - Series resistance of 94 Ω a side. Removing it raised I_on by 1.1%, where removing ``rdsw``, ``rdswmin`` and ``lrdsw`` from BSIM-CMG raises it by 48.2%.
     - rs is 2108 Ω (n) and 2374 Ω (p). Removing it raises I_on by 37.8% (n) and 48.2% (p), against BSIM-CMG's 48.2% and 56.2%.
     - The series resistance and what-if sections of the device fit report.
   * - M2
     - v_sat0 on its upper bound, where 10% less changed I_on by 0.3%.
     - v_sat0 lies inside its bounds. 10% less changes I_on by -3.5% (n) and -1.0% (p), against -3.7% and -0.35% for ``vsat``.
     - The what-if section of the device fit report.
   * - M3
     - Low-field mobility from eq. 12c of 149 (n) and 54 (p) cm²/Vs, against ``u0`` of 252 and 209.
     - 255 (n) and 124 (p) cm²/Vs.
     - The what-if section of the device fit report.
   * - M4
     - I_on 9.6% lower for v_th 10% lower, where BSIM-CMG loses 6.8% with ``u0`` and ``vsat`` 10% lower together.
     - 4.4% (n) and 6.3% (p) lower, against 6.8% and 6.5%.
     - The what-if section of the device fit report, with ``tests/test_fit_sensitivity.py``.
   * - M5
     - I_on 9.2% lower for V_T 30 mV higher, against 8.9% for ``phig`` 30 mV higher.
     - 9.7% (n) and 10.5% (p), against 8.9% and 9.5%.
     - The what-if section of the device fit report.
   * - M6
     - pmos ``ua`` and ``eu`` on their bounds, and g_m negative above |V_gs| = 0.9 V at |V_ds| = 0.05 V.
     - The fit sees the curves up to VDD + 0.45 V at a quarter weight and carries the sign group. pmos ``ua`` and ``eu`` lie inside their bounds, and g_m keeps BSIM-CMG's sign.
     - The safe-operation and bounds sections of the device fit report.
   * - M7
     - The report listed theta (n) and vsat0, theta and thetabt (p) at a bound, and left out nmos vsat0 and pmos ua and eu, which also sat there.
     - Every fitted parameter within 1% of its range from a bound is listed with the joint cost's change under a trial step, which says whether the bound holds the data back.
     - ``test_a_parameter_within_1_percent_of_a_bound_is_listed_and_one_just_past_is_not`` and the bounds section of the device fit report.
   * - M8
     - Edge tunnelling grew as the exponential of a square, so the gate current at V_g = -3 V ran far past BSIM-CMG's.
     - The tunnelling exponents continue linearly past 2 V. At V_gs = -3 V with drain, source and body at 0, one fin carries -1.18 µA (n) and -87.2 µA (p) against BSIM-CMG's -24 µA and -279 µA.
     - ``tests/test_model_safe.py`` and the gate current section of the device fit report.
   * - M9
     - NumPy returned NaN at V_gs = -10 V and at V_ds = ±5 V.
     - Both implementations are finite for every terminal within ±3 V at -40, 25 and 125 C, and NumPy at V_gs = -10 V and V_ds = ±5 V.
     - ``tests/test_model_safe.py``.
   * - M10
     - The V_T lines that sort the fit points came from the whole sweep, unseen points included.
     - The fit builds them from its own points.
     - ``test_an_unseen_point_changes_nothing_the_fit_uses``.

Temperature fit cases
---------------------

Fitting all 18 kit cards from -40 to 125 C gave these cases. Each row gives the run that showed it and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - covered by
   * - T1
     - BSIM-CMG's channel current of nmos_rvt at TT stops following the gate at 6.4e-16 to 9.3e-16 A. At -40 C the points near that floor held 0.50 of the temperature stage's cost of 0.71, and the stage ended at 0.65 with vsatt and beta2t on their bounds.
     - Channel residuals and errors count from 1e-14 A. Leakage currents keep their 1e-15 A floor.
     - ``test_floor_keeps_channel_current_at_and_above_1e_14`` and ``test_floor_keeps_leakage_at_and_above_1e_15``. In the fit of nmos_rvt at TT the temperature stage then ends at a cost of 0.0033.
   * - T2
     - BSIM-CMG's channel current falls with V_gs from 1.09 V at -40 and 0 C on the n cards at FF and on nmos_lvt and nmos_slvt at TT. The fitted VS current keeps rising there. With those falling steps in the fit's sign group, nmos_slvt at TT ended at an 81% median error and nmos_rvt at FF ran out of 4000 evaluations.
     - The sign group holds only the steps where BSIM-CMG's current rises. The safe-operation comparison still counts every step, so those cards are not committed.
     - ``test_sign_pairs_count_rising_steps_over_1_percent_of_the_curve_largest``. The five cards stand in ``signoff/pending`` with their counts of differing intervals and their medians.
   * - T3
     - With a stop at 1e-6 of its cost, the joint refinement of pmos_slvt at TT crept from a cost of 0.01969 to 0.01951 between evaluations 1000 and 4000 and failed its card.
     - The joint refinement stops once an iteration lowers its cost by less than 1e-4 of it.
     - Every card's joint refinement converged within 1408 of 3000 evaluations. A change of 4e-16 in the channel current's fourth root still moves 14 of 39 parameters of each TT rvt card by more than 1%, and so does OpenBLAS on two threads instead of one, so make keeps BLAS on one thread. ``quvana:fit:joint-convergence`` in ``signoff/pending`` records this.
   * - T4
     - The FF cards miss the device gate on the half-supply curves, from 5.68% (nmos_rvt) to 8.30% (pmos_rvt). pmos_rvt at FF runs 10 to 17% high at V_gs = 0.3 and 0.4 V on every drain bias at 25 C. Raising v_th's upper bound to an effective mass of 0.03 m_0 left it at 7.98%.
     - None in the model yet. The cards are not committed, and no cell is built at ff.
     - The rows of FF nmos_rvt, pmos_rvt, nmos_lvt, pmos_lvt and nmos_slvt in ``signoff/pending``, with their medians.

Device-fit change review
------------------------

Seven of the 18 kit cards missed the device gate, and a measured look found that each card had been fitted with TT's fin and oxide, that the sweeps could not determine several parameters, and that two shapes of the kit's current had no term in the model. The design then took each card's own geometry, made the parameter set one that the Jacobian can judge, and added a low-charge mobility term and a velocity-saturation loss with charge. A reviewer with only the requirements and the changed architecture worked cards through it and gave G1 to G5. The figures after the change come from ``make fit JOBS=8`` started at 10:09 UTC on 2026-12-20, on the code of commit 9e020f7, and the device fit report it wrote.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - TT/pmos_rvt has ``ua`` = 0 on its bound and ``eu`` = 0.2303. Fixing ``ua`` leaves ``eu`` with a zero Jacobian column, and the card fails.
     - high
     - Each parameter names the multipliers it acts through (``eu`` through ``ua``, ``ucs`` through ``ud``, ``ptwgt`` through ``ptwg``, the GIDL and tunnelling terms through their prefactors). A multiplier within 1% of its range from zero is fixed there with every parameter that acts only through it, and the joint refinement runs again.
     - ``test_a_multiplier_near_zero_is_fixed_with_what_acts_through_it`` at 0.99% and 1.01% of the range, and ``test_multipliers_and_what_acts_through_them``. In the run, ``ua`` and ``ud`` were fixed on TT/nmos_rvt and SS/nmos_rvt.
   * - G2
     - ``nd`` = 1.92e-4 on TT/pmos_rvt. A standard error relative to the value fails the card, and a 1% refit compare would need it to 1.9e-6.
     - high
     - The standard error of each free variable is judged against its bound range, in ``quvana/fit/identify.py``.
     - ``tests/test_fit_identify.py``, with the standard errors of a straight-line fit against their closed forms, a case at 0.99% and 1.01% of the range and correlations of ±0.9899 and ±0.9901. No card meets the rule (case T6).
   * - G3
     - C_ins of the FF oxide, 0.04604 F/m², lies outside the table's bounds.
     - medium
     - Each card holds its kit card's ``eot``, with bounds of 0.5 to 2 nm, and C_ins is 3.9·ε0/eot. C_ins is no longer fitted, and C_Q is fitted in series.
     - ``test_every_kit_card_geometry_passes_the_table`` over the 18 kit cards, and ``test_insulator_capacitance_follows_eot``.
   * - G4
     - Fixing ``vtht`` at 0.5 goes against the p-card fits, which put it near -0.87.
     - medium
     - The fit varies ``vtht`` and mu0's exponent ``vtht`` + ``ute`` - 1 within -3 to 3, and writes ``ute`` back. ``ute``'s bounds, -4 to 5, are those that the two ranges give.
     - ``test_the_fit_varies_the_mobility_exponent_and_writes_ute_back`` and ``test_mobility_exponent_box_keeps_ute_inside_its_bounds``. No card's ``vtht`` and ``ute`` correlate past 0.99.
   * - G5
     - A reversed point at V_ds = -0.35 V and V_gs = 0.8 V has its gate 1.15 V above the lower terminal, and a reach counted from the source would hold it.
     - medium
     - The gate counts points whose gate and drain are each at most 0.8 V from the lower-potential terminal.
     - ``test_the_sets_hold_points_inside_the_full_weight_reach_only``.

Cases of the device-fit change
------------------------------

Fitting the 18 cards with the changed design gave these cases. Each row gives the run that showed it and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - fix
     - covered by
   * - T5
     - The prefactors ``agidl``, ``aigc`` and ``aigsd`` were fitted between 0 and 1, 1e5 and 1e-3, so fitted values of 3e-4, 800 and 3e-6 lay within 1% of the range from zero. The multiplier rule fixed all three on TT/nmos_rvt, and its joint cost rose from 0.027 to 1.09.
     - The fit varies the natural logarithm of each prefactor, with positive lower bounds of 1e-9, 1e-3 and 1e-12. The multiplier rule applies to ``ua``, ``ud`` and ``ptwg`` alone.
     - ``test_logarithmic_prefactors_are_varied_as_logarithms``.
   * - T6
     - Every card has free variables whose standard error passes 1% of the range, from 6 (SS/nmos_rvt) to 13 (FF/pmos_lvt) a card, widest ``beta1`` on the p cards (51% to 192% of its range) and ``beta2t`` on the n cards (11% to 12%). Under the architecture's rule no card would be written. Before the resistance change, ``bgidl`` and ``tgidl`` of SS/pmos_slvt correlated at -0.996.
     - The fit records each standard error and correlation in the card and the report. A variable without effect or a singular Jacobian fails the card. A wider standard error or a stronger correlation does not, and the cards stand in ``signoff/pending`` as ``quvana:fit:standard-errors`` until the parameter set is reduced.
     - ``test_a_standard_error_past_its_share_of_the_range_is_named`` and ``test_a_correlation_past_the_limit_is_named``. After cases T12 to T16, ``make fit`` at 13:00 UTC still left 8 to 11 wide variables a card, widest ``beta1`` on the p cards (44% to 121%) and ``pigcd`` or ``ud`` on the n cards (5.2% to 12.2%), and no correlation past 0.99. A trial that held ``beta1``, ``vsatt``, ``beta2t``, ``thetabt``, ``cigc`` and ``pigcd`` left 4 to 6 wide variables a card and raised the 95th percentile of TT/nmos_rvt's between set from 6.4% to 10.0%.
   * - T7
     - With external rs and rd at internal nodes, BSIM-CMG's kit-to-intrinsic current ratio could not be followed. At V_gs = 0.2 V it is 0.77 (TT/nmos_slvt) to 0.88 (FF/pmos_rvt), where a series resistor takes almost nothing, and at V_ds = 0.05 V the resistance that matches it on TT/nmos_slvt runs from 5350 Ω at V_gs = 0.3 V to 3300 Ω at 0.8 V. With the other changes alone, 9 cards passed, and TT/nmos_slvt missed its reversed set at 6.01%, SS/nmos_slvt at 5.14% and FF/pmos_rvt its half-supply curves at 7.36%.
     - The channel current is divided by 1 + G_ch·(rs + rd), BSIM-CMG's ``rdsmod = 0`` form, with G_ch = W·µ_eff·(q_ia + (2 - η)·C_eff·n·φ_eff)/(L·saturation) in the VS charges. The internal nodes and the search for an external-equivalent resistance are gone, and rs starts from the kit card's own resistance a side. This replaces the series-resistance element of the architecture's model table.
     - ``test_series_resistance_divides_the_channel_current_by_one_plus_g_r`` and ``test_resistance_factor_in_weak_inversion_by_hand``, and ``test_card_resistance_of_tt_nmos_rvt_by_hand`` at 1478.9 Ω. In the run 12 cards pass, every unseen median of the 18 cards but FF/pmos_rvt's half-supply curves (5.11%) lies at 3.55% or below, the median past 0.8 V fell from 12.3% to 16.3% to 2.7% to 6.5%, and one fit takes about a minute.
   * - T8
     - With ``ptwg`` in the model, a sign group that held BSIM-CMG's falling steps still took the n cards at FF to medians of 10% to 18% with external resistors, and TT/nmos_slvt to 45% with the ``rdsmod = 0`` form.
     - The sign group kept the rising steps alone, as in case T2, until case T16.
     - The five n cards that differ in sign above V_gs = 1.13 V at -40 and 0 C stand in ``signoff/pending`` with their counts and medians.
   * - T9
     - The p cards' GIDL passes the 1e-15 A floor on only 7 to 9 points at 25 C. At every fourth point the GIDL stage of SS/pmos_slvt fitted three parameters to two points, and its joint refinement crept from a cost of 0.239 to 0.231 over 3000 evaluations.
     - The GIDL stage keeps every fit point.
     - SS/pmos_slvt converges in the run with unseen medians of 1.00% to 1.48%.
   * - T10
     - ``beta2t`` = -0.6 on its bound was read by ngspice just past it, and the module refused the card: ``Parameter beta2t is out of bounds!``.
     - A card writes a value on a bound that is not a whole number 1e-12 of the range inside it.
     - ``test_a_value_on_a_fractional_bound_is_written_just_inside``.
   * - T11
     - At a stop of 1e-8 of its cost, the low-V_ds channel stage of TT/pmos_rvt crept past 1500 evaluations with ``ud`` and ``lambda`` trading along a shallow valley.
     - The two channel stages stop at 1e-6 of their cost. They only start the joint refinement.
     - Every card's channel stages converged within 1119 evaluations in the run.
   * - T12
     - Stopped once an iteration lowered its cost by less than 1e-4 of it, the joint refinement left TT/nmos_rvt at a cost of 0.0170 and TT/pmos_rvt at 0.0068. A refit from currents scaled by 1 + 1e-12 moved 2 and 7 of their parameters by more than 1%.
     - The joint refinement stops on the parameter step alone, with the solver's cost and gradient tests off, within its evaluation budget.
     - ``tests/test_fit_refit.py`` and ``make refit-check``, which also refits TT/pmos_rvt on NumPy's AVX2 kernels. In the run of ``make fit`` the final joint costs were 0.0056 (TT/nmos_rvt) and 0.0061 (TT/pmos_rvt).
   * - T13
     - ``nd`` of TT/pmos_rvt, 0.4% of its range above zero, moved by 1.45% in the scaled refit at the same joint cost to seven digits, and ``thetasat`` of TT/nmos_rvt, at 0.24% of its range, by 1.07%.
     - A lone term whose value vanishes at zero (``nd``, ``theta``, ``thetasat``, ``thetabt``, ``cdsb``) is held by the multiplier rule too.
     - ``test_multipliers_and_what_acts_through_them`` lists them. In the run ``nd`` was fixed on every p card.
   * - T14
     - The standard error of ``beta2t`` was 6% to 12% of its range on every card fitted, and the scaled refit moved it by 2.7% on TT/pmos_rvt with every other parameter within 1%.
     - ``beta2t`` is not fitted and stays at zero, so β2 keeps its 300 K value at every temperature.
     - The scaled refit. A trial fit of TT/nmos_rvt with ``beta2t`` held gave unseen medians of 2.82% to 3.40%, against 2.83% to 3.43% with it free.
   * - T15
     - On the n cards ``ua`` = 0.031 with ``eu`` = 1.45 lies at 0.6% of its range, yet its term moves the channel current by up to 13%, because x = q/(0.0259 V·C_eff) passes 30 at full drive. The 1% rule fixed it at zero on every n card, TT/nmos_rvt's joint cost rose from 0.0056 to 0.0101, and TT/nmos_slvt had no term left with which to follow BSIM-CMG's falling current. Fitted as a logarithm instead, ``ua`` of TT/pmos_rvt went to 3.8e-5 in one run and stayed at 0.98 in the scaled refit, two minima of the same cost.
     - ``ua`` stays linear and is fixed only when it ends on zero, where ``eu`` has a zero column as in G1. The 1% rule holds for every other multiplier and lone term.
     - ``test_ua_is_fixed_only_on_its_bound`` at 1e-9, 2e-9 and 0.6% of its range.
   * - T16
     - With ``ua`` fixed at zero, a sign group that carried BSIM-CMG's falling steps took TT/nmos_slvt to unseen medians of 38% to 51% at a joint cost of 1.61 (case T8).
     - With ``ua`` kept (T15), the sign group carries every step of BSIM-CMG's current over 1% of the curve's largest, rising or falling.
     - ``test_sign_pairs_count_steps_over_1_percent_of_the_curve_largest_either_way``. In the run TT/nmos_slvt and FF/nmos_rvt take BSIM-CMG's sign on every compared interval and are committed.
   * - T17
     - At b625cd1 the fitted FF/pmos_rvt ran +10.3% at V_gs = 0.30 V, +17.8% at 0.35 V and -9.5% at 0.70 V against BSIM-CMG on Id-Vg at V_ds = 0.05 V and 25 C, because BSIM-CMG rises from threshold faster than ``ua·x^eu`` allows. Lowering ``eu`` below zero to follow it moved ``n0`` from 1.012 to 1.188, so ``n0`` was no longer the subthreshold ideality.
     - A low-charge mobility term ``ud``/(½(1 + x))^``ucs`` lowers the mobility near threshold and fades as the charge grows, in both implementations, with ``ud`` the multiplier of ``ucs``.
     - ``test_n0_gives_the_subthreshold_swing_of_the_fitted_card`` holds the least swing of every committed card at 25 C and V_ds = 0.05 V within 2% of the one ``n0`` gives (0.9% at most in the run), and ``test_the_swing_check_catches_a_mobility_that_rises_in_subthreshold`` shows a card with ``ud`` = 3 and ``ucs`` = 3 caught at 7.7%. FF/pmos_rvt's half-supply median fell from 8.30% to 5.17%, still past the gate.
   * - T18
     - BSIM-CMG's nmos_slvt at TT and -40 C falls by 0.27% from V_gs = 1.09 to 1.15 V through its ``PTWG`` term, which the VS model had no way to follow.
     - ``ptwg`` and ``ptwgt`` add 0.5·``ptwg``(T)·(q_mean/C_eff)·((q_s - q_d)/C_eff)² to the velocity-saturation divisor, with ``ptwg``(T) = ``ptwg``·(1 - ``ptwgt``·(T - 300 K)), in both implementations.
     - ``test_ptwg_adds_its_term_to_the_saturation_divisor_by_hand`` at V_gs = 0.8 V, V_ds = 0.7 V, -40 and 125 C, ``test_ptwg_bends_the_current_down_at_high_gate_voltage``, and the agreement run's every-term set with ``ud`` = 0.3, ``ucs`` = 0.6, ``ptwg`` = 40 and ``ptwgt`` = 0.006 at -40, 25 and 125 C.
   * - T19
     - INVx8_ASAP7_75t_SL's ``cell_fall`` at tt ran 2.5 ps over BSIM-CMG, with TT/nmos_slvt 4% low at V_ds = 0.7 V.
     - The joint refinement fits the kit card's high-V_ds Id-Vg again, at weight 2.
     - ``quvana.char.playback``.
