.. ---------------------------------------------------------------------------
.. design_review.rst    the plan's review findings and their coverage
.. ---------------------------------------------------------------------------

###################################
Design review findings and coverage
###################################

========
1. Scope
========

This document holds the project's table of the findings of the plan's design
review (Design review of the plan, section 2). The review examined the plan
against its requirements once, before any design work. It covered the whole
design for failures of three kinds, in ordinary operation (O), in limits,
errors and mode changes (L), and in budgets (B). Its concrete cases were
worked with batch ngspice on copies of the probe scripts, up to five
serious faults of each kind. A finding that falls under more than one kind
takes one row under all its ids.

Each row gives the failing case, the fix written into the plan (namsa
architecture) and what covers the fix in the repository today. A part that is
not built names the step of namsa architecture, section 9, that brings it. As
the review states in its section 1, no limit of the specification was eased
and the sf corner at -40 C and 1.2 V was added to the locked corners.

Section 3 adds the four cases of a second review of the plan (the project's
issue "Cases from a second review of the plan"), section 4 the findings of
the review of the plan's revision (Design review of the plan, section 4),
and section 5 lists what the first two reviews did not examine.

===========
2. Findings
===========

The table below lists one row per finding of Design review of the plan,
section 2, in the review's order.

.. list-table::
   :header-rows: 1
   :widths: 9 7 28 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - O1, L3
     - high
     - The loop closed inside the cell, and a bench may touch only ports. No
       stability probe could be placed after extraction, so phase_margin and
       loop_ugf could never be measured.
     - Port fb on the diode-side input's gate, joined to vout in every bench
       except loop, which places the probe between fb and vout. lti.py breaks
       the loop at the same place, and the open-wire fault cuts the fb wire.
     - Cell ports ``vdd vss vref ibias fb vout`` with fb its own port. The
       port order is checked by tests/test_netlist.py and by signoff's lvs
       item ldo/port_order in ``signoff run signoff/ldo.toml``.
       Loop break in lti.py between fb and vout (``ldo_circuit`` in loop
       mode), held to an ngspice double-injection probe at the same place by
       ``test_lti_at_table_point_matches_ngspice`` and
       ``test_lti_at_ngspice_point_matches_ngspice`` in tests/test_lti.py
       (Predictors, section 3).
       The loop bench benches/loop.sp places Tian's probe between fb and
       vout, and ``signoff run signoff/ldo.toml`` runs it on the extracted
       cell for the phase_margin and loop_ugf rows (LDO benches, section 4).
       tests/test_benches.py holds it to a two-pole cell of known margin and
       crossing (``test_loop_two_pole_margins_in_load_order``) and checks
       its refusals of positive feedback and of a loop without a crossing
       (``test_loop_refuses``). The prediction study holds lti.py to the
       bench within 8 deg at every case and corner (Prediction study,
       section 3), in case cload_100p with 100 pF on vout too (case S3).
       Open-wire fault, step 5, not built yet.
   * - O2, L1, B1
     - high
     - A pass sized for 1 mA at ss, -40 C, 1.2 V leaks too much at ff, 125 C,
       1.5 V, 10 uA for the amplifier to hold it off, and vout rises far above
       its limit. At ss, -40 C, 1 mA the amplifier output runs out of range.
       The plan checked leakage only at zero gate drive.
     - dcop.py solves the closed loop and reports each device's saturation
       margin and the amplifier's output range. The design loop sizes against
       the window first, with a light-load bleed counted in amp_current. The
       window is probed at its extreme conditions in step 1. A row that no
       fit meets stays printed unmet with its best figure.
     - Window probe of the hand-sized LDO by namsa/window.py (``python3 -m
       namsa.window --cell tests/cases/ldo_hand/ldo.spice``) at
       ss -40 C 1.2 V 1 mA, sf -40 C 1.2 V 1 mA,
       ff 125 C 1.5 V 10 uA and tt 27 C 1.35 V at 10 uA and 1 mA, recorded
       in "LDO, hand-sized design of step 1", section 3.
       dcop.py solves the closed loop from the tables at any corner, supply
       and load, with each device's saturation margin and the amplifier's
       output range. tests/test_dcop.py holds it to an ngspice op at the
       six window conditions (``test_matches_ngspice``,
       ``test_currents_match_ngspice``) and checks that a condition outside
       the window raises NoSolution with its margin
       (``test_low_supply_has_no_solution``,
       ``test_light_load_output_top_has_no_solution``,
       ``test_tail_held_state_has_no_solution``,
       ``test_load_beyond_pass_has_no_state``). The tables hold each finger
       width a design names, without which dcop.py missed the window at
       ff 125 C (Characterisation, section 6.4).
       The design loop (``namsa size``) sizes the pass and the bleed for the
       window first, in the mirror form and the form gated by the pass gate
       (LDO sizing, section 1). ``test_gated_bleed_state_matches_ngspice``
       in tests/test_closure.py holds dcop.py's state of the gated form to
       an ngspice op at both window ends (Predictors, section 2.3).
       The benches of every row run on the extracted cell in ``signoff run
       signoff/ldo.toml`` (LDO benches, section 4), where load_regulation
       is unmet at ff 125 C and at sf -40 C, 1.2 V and stands in
       signoff/pending, and vout_error is met since the window step (LDO
       window, section 4.3).
   * - O3
     - high
     - The single linearisation of the loop gain passed a tt, 1 mA candidate
       that the dc sweep failed on output error and load regulation. The
       amplifier's systematic offset moves with the pass gate, which the
       formula cannot hold.
     - Output error, load regulation and dropout come from dcop.py's
       large-signal solve over the load and supply sweeps. lti.py keeps only
       ac figures, and the study compares both against the benches.
     - dcop.py's large-signal figures: ``error_over_loads``,
       ``load_regulation``, ``dropout`` and ``amp_current`` solve the closed
       loop at each load and supply. tests/test_dcop.py checks them by
       ``test_load_regulation_is_two_solves``,
       ``test_dropout_sweep_brackets_its_figure``,
       ``test_error_over_loads_ignores_order`` and
       ``test_amp_current_is_largest_iq_of_sweep``, and holds the solved vout
       to ngspice within 2 mV by ``test_matches_ngspice``.
       The prediction study (``namsa study``, run by CI as ``make study``)
       compares dcop.py's output error with the dc bench within 2 mV and
       its load regulation with the settled levels of the settle bench's
       load steps within 25 % or 0.5 mV, for every case at four corners
       (Prediction study, sections 1 and 3). Each miss stands in
       signoff/pending as ``study:CASE:FIGURE``. tests/test_study.py checks
       both bounds just inside and just outside
       (``test_bound_just_inside_and_just_outside``), that the settled tran
       figure is the one compared
       (``test_load_regulation_is_held_to_the_settled_tran_figure``), and
       that an unlisted miss and a listed row that no longer misses each
       fail (``test_unlisted_miss_fails``,
       ``test_listed_row_that_no_longer_misses_fails``).
   * - O4, B4
     - high
     - The search drove the amplifier devices to minimum area, and mismatch
       then took the output error over the vout_error_mc limit.
     - mismatch.py with Pelgrom constants read from the kit's model file.
       Systematic error plus load regulation plus three sigma is held within
       the limit at every condition. The predicted sigma is held to a
       committed 40-sample run.
     - mismatch.py reads the matching constants and each flavour's delvto
       expression from the kit's model files. Its sigma is held to the
       committed 40-sample run tests/cases/ldo_mismatch_tt.csv within 25 %
       by ``test_table_prediction_within_25_percent_of_run`` (2.935 against
       2.359 mV, Predictors, section 4), and the reading of the kit
       by ``test_changed_constant_changes_the_result`` and
       ``test_device_sigma_matches_run`` in tests/test_mismatch.py.
       The design loop's vout_error_mc row takes, at every spec corner and
       supply end and at tt and the middle supply, the largest over the
       load sweep of the output error plus three sigma (``mc_row`` in
       namsa/blocks/ldo.py, finding R4 of section 4).
       The prediction study compares mismatch.py's sigma with a committed
       40-sample run of each case's netlist within 25 % (Prediction study,
       section 3), and case mim_3p misses by 25.03 %, listed in
       signoff/pending.
       ``signoff run signoff/ldo.toml`` runs the dc bench on 40 mismatch
       samples of the extracted cell for vout_error_mc, and on the same
       samples at ff 125 C and both supply ends for the project's row
       vout_error_mc_ff (LDO benches, section 4).
   * - O4, L5
     - medium
     - The planted mirror fault scaled only the tail current. That moves the
       output error too little to fail the mismatch row.
     - The fault mis-sizes the output-side leg of the amp_load mirror at 3:2,
       and dcop.py's predicted error for it is recorded.
     - Mirror fault, step 6, not built yet.
   * - O5, B2
     - high
     - The stability work used a smaller pass than the window needs. With the
       real pass no compensation set met the phase margin at light load
       without a bleed current, and the plan let the load bank be absent.
     - cc, rz, the bank (at least one unit) and the bleed are searched
       together within explicit budget lines. design.yaml records the phase
       margin with the bank cut to a quarter. A design that survives the
       bank fault is listed with that prediction and is not changed.
     - namsa/blocks/ldo.py searches cc, rz (none, or 10 to 60 kOhm of
       res_high_po_0p35) and the bank (one unit or more) within cdecap
       after the bleed that closes the window, and design.yaml records the
       phase margin with the bank cut to a quarter (LDO sizing, sections 1
       and 3). The budget lines are checked by ``test_bleed_budget_line``,
       ``test_search_tail_budget_line`` and
       ``test_compensation_bank_budget_line`` in tests/test_size.py. The
       kept design has a bank of one unit and an rz of 9.997 kOhm at tt
       27 C, and survives the bank fault, which signoff/pending records.
       lti.py is held to ngspice with rz (Predictors, sections 3.4 and
       3.5). The layout places the resistor between gp and cz
       (``test_ldo_rz_body_between_gp_and_cz`` in tests/test_layout.py),
       and the resistor primitive passes sign-off on its own (LDO benches,
       section 6).
       Bank fault, step 6, not built yet.
   * - L2
     - high
     - The drive-limiting corner is sf at -40 C, which neither the tables nor
       sign-off ran. The lvt grid also began below the device's minimum
       length, which stops the whole ngspice run.
     - sf at -40 C and 1.2 V joins the locked corners. The tables cover tt,
       ss, sf, ff and fs, and the drive-limiting corner is taken from them.
       Each grid starts at its flavour's minimum length, and the builder
       refuses a shorter one, with a test.
     - sf at -40 C and 1.2 V is a locked corner of signoff/ldo.limits.toml,
       with res and cap high, and so enters every signoff run of the LDO.
       ``signoff run signoff/ldo.toml`` runs every row's bench there (LDO
       benches, section 4).
       ``namsa tables`` builds tt, ss, sf, ff and fs tables in CI, and each
       flavour's grid starts at its own minimum length. A length one step
       below the minimum is refused before ngspice runs, checked by
       tests/test_char_build.py.
       The design loop takes the drive- and leakage-limiting corners from
       the tables, checked in either order of the spec's corners by
       ``test_drive_corner_is_the_least_current_in_either_order`` and
       ``test_leak_corner_is_the_greatest_current_in_either_order`` in
       tests/test_size.py.
   * - L4
     - high
     - A class-AB control biased by stacked diodes needs more headroom at
       ss, -40 C than the 1.2 V supply gives.
     - A class-AB control with one gate-source voltage plus saturation
       voltages per bias path. The engine checks each path's headroom at ss
       and sf, -40 C, 1.2 V before it sizes.
     - Class-AB buffer, step 8, not built yet.
   * - B3
     - high
     - Counting every condition as its own ngspice run put model loading
       alone close to the 60-minute CI limit on 2 cores, before layout work
       and sizing.
     - Each bench loops over loads or inputs inside one run with only the
       supply in ``at``. The study uses one run per case and corner. Sizing
       is bounded by a recorded candidate count with early rejection, and CI
       minutes are measured on a fresh clone.
     - CI minutes measured on a fresh clone under ``taskset -c 0,1``,
       recorded in CI budget, section 2.
       The design loop counts every candidate it evaluates against a bound
       of 200,000 and records the count in design.yaml (27,276 for the kept
       design, LDO sizing, section 2).
       ``test_record_names_the_candidate_bound`` in tests/test_size.py
       checks the recorded bound, and
       ``test_search_that_reaches_its_bound_exits_apart`` in
       tests/test_ranking.py a search that reaches it (exit status 4). Its
       time on one core stands in LDO sizing, section 6. lti.py stamps each
       operating point once for all the compensation candidates of a
       design (Predictors, section 3.6), checked by
       ``test_one_stamping_serves_every_candidate`` in tests/test_lti.py.
       The study merges the benches into one ngspice run per case and
       corner, 56 runs for its 14 cases, and runs the loop bench alone once
       more at each corner of case cload_100p, 4 runs (Prediction study,
       section 1, and namsa/study.py). Each bench loops over its loads
       inside one run (LDO benches, section 1).

===============================
3. Cases of the second review
===============================

The issue "Cases from a second review of the plan" lists four further cases,
found by reading the plan and the specification without simulation, and S5
is the case of the issue "Output error over 40 mismatch samples fails at the
ff corner". The table below gives each case, the rule it sets for the part
that is not built yet and its status. Where a status quotes a figure it
names the run.

.. list-table::
   :header-rows: 1
   :widths: 6 32 34 28

   * - id
     - case
     - rule for the part not built
     - status
   * - S1
     - fs at 125 C may leak more than ff, yet the bleed is sized from ff
       alone and no simulation covers fs at 125 C, 1.5 V, 10 uA.
     - The leakage-limiting corner is taken from the tables as the
       drive-limiting one is, and fs at 125 C, 1.5 V joins the crossings with
       the dc bench.
     - The case holds. The window probe ``python3 -m namsa.window --cell
       tests/cases/ldo_hand/ldo.spice`` reads the hand-sized LDO's vout
       65.7 mV above vref at fs, 125 C, 1.5 V, 10 uA, against 9.5 mV at ff,
       125 C ("LDO, hand-sized design of step 1", section 3). dcop.py predicts
       67.1 mV there from the fs 125 C tables, held to the ngspice op within
       2 mV by ``test_matches_ngspice`` in tests/test_dcop.py, so the tables
       can name the leakage-limiting corner (Predictors, section 2).
       fs is not a locked corner, and the design loop sizes the bleed at
       the spec's leakage-limiting corner (ff 125 C). ``make window`` on
       2026-12-25 read vout 220.6 mV high at fs 125 C, 1.5 V, 10 uA for the
       kept design, with the output-side load 64.0 mV out of saturation,
       and the kept design fails to regulate at fs 125 C at either supply
       end and either load end (LDO sizing, section 4). The design loop
       takes the leakage-limiting corner from the tables among the spec's
       corners, and picks fs when the spec names it
       (``test_leak_corner_follows_fs_when_named`` in tests/test_size.py).
       The crossing is not built yet (step 6), and signoff/pending lists it
       as unmet.
   * - S2
     - The crossings run only a dc bench, which no resistor or capacitor
       spread can change, so they never test phase margin or start-up there.
     - The crossings run loop, dc and startup for the LDO, and bufloop and
       track for the buffer.
     - The case was read, not run, and it now applies. The kept design has
       an rz of res_high_po_0p35 (LDO sizing, section 2), whose value moves
       by about 7 % either way at the passive corners, and its MIMs by
       about 12 % (Characterisation, section 7). lti.py and the benches take both at the passive corner
       that the specification pairs with each process corner (Predictors,
       section 3.3, and LDO benches, section 2), so the locked corners see
       one pairing only. The crossings, which pair res and cap high with
       fast transistors and low with slow, are not built yet (step 6),
       listed in signoff/pending.
   * - S3
     - The load's own capacitance is undefined, and the spec's cload shares
       its name with the bank the engine sizes. Sizing and benches may then
       assume different loads.
     - The load's own capacitance is a range from zero to the spec's largest
       external load. The loop bench sizes for and measures both ends, and
       the bank is named apart from it.
     - The design loop takes the phase_margin and loop_ugf rows with no
       external load and with the spec's ``cload`` beside the bank, and
       keeps the worse of each, with values between swept above 10 nF
       (LDO sizing, section 1). ``test_cload_zero``,
       ``test_cload_below_the_sweep``, ``test_cload_swept`` and
       ``test_cload_of_100nf`` in tests/test_search.py check the values
       taken, and ``test_cload_accepted_as_the_largest_load`` in
       tests/test_spec.py the spec key. lti.py puts cload on vout beside
       the bank, held to the loop bench with 100 pF by
       ``test_cload_margin_matches_the_loop_bench`` in tests/test_closure.py
       (Predictors, section 3.5). The loop bench takes ``cload_ext`` outside
       the cell (LDO benches, section 1), checked against a hand value by
       ``test_loop_external_capacitance_adds_the_output_pole``. The
       prediction study runs case cload_100p, four_corner with 100 pF,
       with the loop bench alone at ``cload_ext`` 100 pF at each corner
       (``test_cload_adds_phase_margin_points_that_name_it`` and
       ``test_cload_without_its_run_is_a_miss_never_a_zero`` in
       tests/test_study.py). In the study run of 2026-12-25 its worst
       phase-margin point, sf -40 C 1.2 V 100 uA with 100 pF, read 86.5 deg
       predicted against 84.2 deg simulated. specs/ldo.yaml keeps cload at
       0, since neither the rows nor the plan give a figure and the
       specification's loop bench runs with no external capacitor. The
       bank is named apart from the external load: ``bank_units`` in
       design.yaml and XCbank1 and on in the netlist, while the report's
       cap_dict key cdecap_load keeps its name.
   * - S4
     - The search must meet every row, yet one stretch row is never met, and
       the best candidate has no defined ranking.
     - Candidates are ranked by binding rows met, then stretch rows met, then
       least current. Only rows recorded as out of reach are excluded.
     - The design loop ranks candidates by their binding rows' shortfalls
       sorted worst first, then stretch rows met, then least current, as
       the revised plan sets (finding R2 of section 4). ``better`` and
       ``rank_key`` in namsa/blocks/ldo.py are checked in both orders by
       ``test_better_keeps_lesser_current`` and
       ``test_better_ranks_rows_before_current`` in tests/test_size.py and
       ``test_ranking_of_the_candidate_set`` in tests/test_ranking.py.
       Rows recorded out of reach are ranked after the others, by their own
       shortfalls (the spec's ``out_of_reach`` and ``rank_key``, LDO sizing,
       section 1). The rule excludes such rows, and the design loop ranks
       them last instead, so that they are still predicted, judged and
       reported. ``test_reachable_shortfall_ranks_first`` and
       ``test_without_out_of_reach_worst_shortfall_ranks_first`` in
       tests/test_search.py check the ranking in both orders, and
       ``test_out_of_reach_rows_accepted`` and ``test_out_of_reach_refused``
       in tests/test_spec.py the spec key. specs/ldo.yaml names
       load_regulation, vout_error and vout_error_mc there (LDO sizing,
       sections 1 and 4). The rows stay binding, and load_regulation and
       the project's row vout_error_mc_ff stand open in signoff/pending.
   * - S5
     - The Monte Carlo row ran at tt alone, and at ff 125 C 32 of 80
       extracted samples exceed 10 mV.
     - The loop predicts it at every corner, and signoff/ldo.toml runs
       vout_error_mc_ff.
     - Out of reach, listed in signoff/pending.

=============================================
4. Findings of the review of the revision
=============================================

Design review of the plan, section 4, records a review of the plan's
revision after the first sized regulator (its sections 2.1 and 6.6 steps 5
to 7), held against the requirements and the whole plan. The table below
lists its findings R1 to R5 with what covers each in the repository today.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 28 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The search dropped a candidate at its first failing condition, so
       its other rows were never computed, and when no candidate met every
       row the order of checks decided which design was kept.
     - Until some candidate meets every row, each candidate past a first
       screen is evaluated at every condition (plan, section 6.6 step 5).
     - ``ac_rows`` with ``full`` in namsa/blocks/ldo.py, used by
       ``_compensate`` until a kept design meets every row.
       ``test_ac_rows_full_evaluates_every_condition`` in
       tests/test_ranking.py counts the conditions evaluated in both modes.
       A search that reaches its candidate bound exits with status 4
       (``test_search_that_reaches_its_bound_exits_apart``), and ``make
       resize`` fails on it.
   * - R2
     - medium
     - Ranking by rows met kept a design that misses only phase margin at
       30 deg over one that misses error by 4 % and load regulation by 6 %.
     - Rank by relative shortfalls sorted worst first, each rounded to its
       predictor's bound, then stretch rows, then current (step 6).
     - ``shortfall`` and ``rank_key`` in namsa/blocks/ldo.py.
       ``test_ranking_of_the_candidate_set`` in tests/test_ranking.py ranks
       the candidate set tests/cases/ranking/candidates.yaml in both
       orders, including the finding's own pair, and
       ``test_shortfall_steps_of_the_bound`` holds the steps at their
       edges. The kept design changed with this ranking (LDO sizing,
       section 2).
   * - R3
     - medium
     - A guard of limit less bound, switching to half the limit below the
       bound, searched a 2.1 mV limit at 0.1 mV and a 1.9 mV limit at
       0.95 mV.
     - Target = max(limit - bound, limit / 2), continuous and never past
       zero, and a row at limit / 2 is reported as unconfirmed (step 6).
     - ``guarded_target`` in namsa/blocks/ldo.py, checked by
       ``test_guarded_target``, ``test_guarded_target_is_continuous`` and
       ``test_error_limit_below_twice_the_guard_is_unconfirmed`` (err 1e-3
       at vout 1.0 V searched at 0.5 mV) in tests/test_ranking.py. Each
       guard has a case just inside and just outside its target
       (``test_error_guard_edge``, ``test_phase_margin_guard_edge``,
       ``test_ugf_guard_edge``). design.yaml records ``unconfirmed`` for
       every row.
   * - R4
     - high
     - The output-error budget added systematic error, load regulation and
       three sigma at every condition, and at tt it rejected the design that
       passes the 40-sample row.
     - The rows are stated as the specification judges them, with no
       separate load-regulation term.
     - ``mc_row`` in namsa/blocks/ldo.py predicts vout_error_mc at every
       spec corner and supply end and at tt 27 C and the middle supply as
       the largest over the load sweep of the error plus three sigma
       (``test_mc_row_is_judged_at_every_condition`` and
       ``test_mc_row_takes_the_worst_condition_either_way`` in
       tests/test_ranking.py). The prediction is compared with a 40-sample
       run over the same loads of the design of commit 2f513db, the design
       kept before rz, at tt, and with signoff's samples of the kept design
       at ff 125 C, in Predictors, section 4.3.
   * - R5
     - medium
     - The bleed variants ran on the 1 uA-tail design, and a row left
       pending for ff alone stops gating the corners where it is met.
     - Step 4c works on the step-4b design, judges attempts by the step-6
       ranking and keeps no change that loses a row the base meets.
     - The window step's attempts were made on the loop-closure design
       (tests/cases/window/base.yaml), measured in ngspice by ``python3 -m
       namsa.attempts run`` at every spec corner and supply, and ranked by
       ``python3 -m namsa.attempts rank``, which applies the step-6
       ranking (``ldo.rank_key``) and names each binding row that an
       attempt loses against the base (LDO window, section 3).
       tests/test_attempts.py checks the rows, the records and the ranking.
       No attempt that lost a row was kept, and the design loop took the
       output leg (LDO window, section 4). load_regulation stays pending
       for ff 125 C and sf -40 C, 1.2 V, and signoff/ldo.toml carries the
       project's own rows ``load_regulation_where_met`` (tt and ss) and
       ``load_regulation_sf_high`` (sf at 1.5 V) with the same figure and
       limit (LDO window, section 5).

=========================
5. What was not examined
=========================

The review did not examine the layout generator, the router, extraction
parasitics beyond their count, the LEF, Verilog-A and xschem views, PSRR, the
load step, start-up overshoot, disk and memory use, or whether each issue fits
in three hours (Design review of the plan, section 3). Start-up is covered
by the startup bench of namsa architecture, section 3.3 (benches/startup.sp),
which the prediction study runs for every case at four corners (Prediction
study, section 4). The second review ran no simulation.
