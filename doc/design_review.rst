Design review
=============

The plan of Lagwear was reviewed by three reviewers, and each hunted one kind
of failure across the whole design. One looked at ordinary operation, one at
limits, errors and mode changes, and one at the budgets. Their findings are R1
to R13 below. A second review of the plan added cases 1 to 6, listed here as C1
to C6. These cases were found by reading the plan, and each was then judged in
this project.

For each finding the table gives its severity, the fix in the design and what
covers it today. Where a part is not built yet, the finding is not covered, and
the table names the row of ``signoff/pending`` that lists the part.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 28 32

   * - #
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - A push-out pass rule finds no edge to time where the output must not
       move, so most cells would lose their constraint tables.
     - high
     - Each constraint arc names its own pass rule in the cell catalogue.
       Push-out applies where an output edge exists, and a hold rule (output
       within 10% of its rail and at the right final level) where it must not
       move. Definitions that signoff does not share go in ``[models] differs``.
     - Every ``[[constraint.case]]`` in ``cells/`` names ``push_out`` or
       ``hold_level``, and ``lagwear/decks/constraint.sp.j2`` judges it.
       Tests hold each rule on small test circuits, with the limit inside the
       last bracket
       (``tests/test_constraints.py::test_push_out_limit_lies_inside_the_last_bracket``,
       ``tests/test_constraints.py::test_hold_level_limit_lies_inside_the_last_bracket``)
       and the output just inside and just past its rail
       (``tests/test_constraints.py::test_output_just_inside_the_rail_passes``,
       ``tests/test_constraints.py::test_output_just_past_the_rail_fails``).
       In ``make signoff`` at 83a3954, signoff's arcs check held the
       constraint tables of all six cells at their grid points and passed
       every one (arcs 1,191 of 1,191), so ``[models] differs`` names
       nothing.
   * - R2
     - A failed ``meas`` inside a control loop passes silently and keeps the
       previous value.
     - high
     - A sentinel before each ``meas``, a test after it, and a fatal token that
       the parser treats as an error. Expected non-events are judged by output
       level.
     - Every deck in ``lagwear/decks`` sets a sentinel before each ``meas``.
       The delay, constraint, capacitance and Id-Vg decks print
       ``LAGWEAR_FAIL`` when it survives, and ``parse_output`` in
       ``lagwear/ngspice.py`` raises on that token and on a missing
       ``LAGWEAR_DONE``
       (``tests/test_ngspice.py::test_run_deck_meas_that_never_triggers_raises``,
       ``tests/test_ngspice.py::test_missing_done_raises``). The build judges
       a delay point's expected non-events by the output level before the
       edge and at the end of the window
       (``tests/test_characterise.py::test_levels_just_outside_raise``). A
       constraint point whose output never switches stops the deck with the
       point named
       (``tests/test_constraints.py::test_output_that_never_switches_fails``).
   * - R3
     - The kit's 3 x 3 constraint grid misses the 5 ps interpolation bound.
     - high
     - Constraint grids are refined like delay grids, keeping the kit's three
       points.
     - Constraint grids start on the kit's 3 x 3 and are refined with the
       delay grids under a 5 ps bound
       (``tests/test_grids.py::test_constraint_bound_just_past_5_ps``). Every
       constraint table of the full build grew past 3 x 3. In ``make
       signoff`` at 83a3954, ``make gate-lib`` judged the 633 tables of the
       library with no miss. The 39 constraint tables that still missed after
       three rounds, or at their gate points, are left out of their corners'
       libraries and listed in ``signoff/pending``.
   * - R4
     - Plain kit netlists miss the 25% kit median bound.
     - high
     - Characterise the capacitance-extracted kit layout from ``signoff
       extract``, and hold the fresh 25 C median to 10% with a ``[[goal]]``.
     - The engine characterises the netlist that ``signoff extract`` writes
       (``make extract``). A ``[[goal]]`` on
       ``kit_median_error_tt_025C_1v80_fresh_extracted_pct`` holds the fresh
       25 C kit median error to 10% in both signoff configurations. The goal and signoff's reference check
       passed on the full library in ``make signoff`` at 83a3954 and on the
       CI sample in ``.ci/run`` at 83a3954.
   * - R5
     - The CI budget left out the model loads.
     - high
     - One ngspice process per cell and corner, a warm-started bisection,
       windows sized per point, and stage times printed by CI, with the sample
       sized from them.
     - Each deck holds points of one cell and corner and loads the models
       once. The runner splits a cell and corner into equal decks of at least
       30 points only where more cores would otherwise idle. The constraint
       search is a bisection inside the deck that opens at a prediction from
       the neighbouring values, and each run starts from the case's settled
       state (E1 to E9, ``lagwear/constraints.py``,
       ``tests/test_constraints.py::test_predictions_pushes_and_shared_runs_use_their_counts``).
       Windows are sized per point. ``make ci`` prints each stage's time
       through ``tools/timed``, and a build prints its transients, model loads
       and time. The sample was cut to dfrtp_4 and dlclkp_4, with constraint
       tables at one corner (K8). Each deck now loads only the kit's model
       files of the cells' three device types, in 0.2 s instead of 9 s, and
       delay points start from settled states (M1 to M5). ``.ci/run`` on two
       cores took 2,539 s at eaafee5, inside the 45 minutes of the budget.
   * - R6
     - A pending row under a configuration that does not judge the cell covers
       nothing.
     - medium
     - Write each miss under every configuration that judges that cell at that
       corner, and only there.
     - Every cell of both configurations is built, so ``signoff/pending``
       holds no ``present`` row, and signoff's liberty check passed 186 of
       186 items in ``make signoff`` at 83a3954. A cell left out of the
       whole library would stand as ``lagwear:liberty:CELL/CORNER/present``,
       and under the sample's name only where the sample holds the cell.
   * - R7
     - Grid refinement would turn gate points into grid points and leave aged
       points without a fresh twin.
     - high
     - One grid per table, shared by all corners and ages. Interval midpoints
       steer refinement, and a disjoint gate set at one third and two thirds
       of each final interval never moves a grid. At most 3 rounds.
     - The build refines one grid per delay output edge and per constraint
       table, shared by every corner of the build, from probe midpoints, at
       most three rounds
       (``tests/test_build.py::test_build_refines_a_bent_table_until_its_probes_pass``).
       The gate set takes the points one third and two thirds along the
       diagonal of every cell of the final grid.
       ``tests/test_grids.py::test_no_gate_point_equals_a_grid_or_probe_point``
       holds the sets apart. ``make gate`` judges the gate set in CI, and
       ``make gate-lib`` on the full build.
   * - R8
     - The cache key named the model library by its path only, so a changed
       model or ngspice went unseen.
     - medium
     - The key holds the content of every model file reached, the netlist
       content and the ngspice and Lagwear versions. ``[[rebuilt]]`` holds
       ``lib/sample`` to a fresh build.
     - ``lagwear/ngspice.py`` keys each point by the deck template, the netlist
       content, the content of every model file that the ``tt`` section
       reaches, and the ngspice and Lagwear versions
       (``tests/test_ngspice.py::test_base_key_changes_with_one_model_byte``,
       ``tests/test_runner.py::test_changed_netlist_misses``).
       ``[[rebuilt]]`` in ``signoff/sample.toml`` holds ``lib/sample`` to a
       fresh build, and passed in ``.ci/run`` at 83a3954.
   * - R9
     - The dfbbn_2 library would exceed 50 KB.
     - medium
     - Each table on its own grid, power tables on the kit grid, four decimals
       in ns, and a size check in the writer while it chooses grids.
     - ``lagwear/liberty.py`` writes times with four decimals and refuses a
       file over 50 KB (``tests/test_liberty.py::test_size_limit``). It checks
       the size once the grids are chosen and does not choose grids by size. The full
       build wrote dfbbn_2's one-cell file at all six corners, with its
       refined delay and constraint grids, and the writer refused none
       (``make signoff`` at 83a3954). Power tables are not written yet, so
       their share of the limit is not shown (pending row
       ``plan:power:internal_and_leakage``).
   * - R10
     - Refinement reran whole tables and had no round limit.
     - medium
     - Cache per table point, so only new points run. At most 3 rounds, after
       which the table is listed as a miss.
     - Points are cached one by one, so a rerun simulates only new points
       (``tests/test_runner.py::test_added_grid_point_runs_alone``). After the
       third round a table whose probes still miss is left out of the library
       and named in ``left_out``
       (``tests/test_build.py::test_build_leaves_out_a_table_that_misses_after_the_last_round``),
       and the gate fails unless ``signoff/pending`` lists it (K3).
   * - R11
     - Specify blocks per age had no defined netlist to match.
     - low
     - Specify blocks per corner, each from that corner's tables.
     - ``lagwear verilog`` writes ``build/verilog/CORNER/CELL.v`` from the
       corner's own library, and ``make playback`` plays each model of the CI
       sample back against that corner's netlist at the four CI corners
       (``lagwear/checks/playback.py``,
       ``tests/test_playback.py::test_written_model_passes``).
   * - R12
     - A derate ratio means nothing where the fresh delay is negative.
     - low
     - Aged no faster compares differences in ps. The study reports ratios
       only where the fresh delay is positive and lists the rest.
     - The ageing order checks compare differences in ps
       (``lagwear/checks/ageing_order.py``,
       ``tests/test_ageing_order.py::test_negative_fresh_delay_is_judged_as_a_difference``).
       The study is not built (pending row ``plan:study:derate``).
   * - R13
     - One stress fraction per input overstates one of the two device types.
     - low
     - The spec gives a pMOS and an nMOS fraction per input. One number sets
       both, and the default of 1 for both is stated as the specification's
       stress case.
     - The ageing spec takes a pMOS and an nMOS fraction per input, and one
       number sets both (``lagwear/spec.py``,
       ``tests/test_spec.py::test_pin_stress_number_sets_both_device_types``,
       ``tests/test_spec.py::test_pin_stress_table_sets_each_device_type``).
   * - C1
     - The clock gate's hold rule passes a truncated GCLK pulse. On dlclkp_4,
       GATE falling just before the latch closes gives a runt pulse on GCLK,
       and a push-out-only rule accepts it.
     - high
     - Carry a rule into the constraint pass rules. Where GCLK must pulse, it
       must reach within 10% of VDD and stay there until CLK falls, with a
       normal falling delay. A truncated pulse is a test case.
     - The dlclkp_4 cases where GCLK must pulse use ``push_out``, which fails a
       skew unless GCLK ends within 10% of VDD at the end of the run, while CLK
       is still high. ``tests/test_runt_pulse.py`` sweeps GATE falling after
       CLK on dlclkp_4 at tt_025C_1v80_fresh and 0.01 ns slews, finds the skews
       where GCLK makes a runt pulse, and holds them all below the hold value
       that the bisection gives
       (``tests/test_runt_pulse.py::test_every_runt_skew_lies_below_the_value``).
   * - C2
     - The CI budget leaves out the simulations of the accuracy gate. 10
       constraint tables x 64 gate points x 4 corners x 7 steps x 0.39 s come
       to 116 min of CPU.
     - high
     - Count the gate's runs in the CI budget before the gate is built.
     - The delay and constraint gate points run in the sample build stage,
       whose time ``make ci`` prints, and ``make bench`` counts every
       transient per cell and corner. The CI sample builds the constraint
       tables of dfrtp_4 and dlclkp_4 at tt_025C_1v80_fresh, and ``make
       gate`` judges them (K1). ``.ci/run`` on two cores at eaafee5 took
       2,539 s, 1,889 s of it in the sample build, with nothing else running.
       Pending row ``plan:constraints:ci_sample``.
   * - C3
     - Constraint searches leave out side states, so SCE and DE limits can be
       optimistic. DE falling before CLK has no pass rule for setup.
     - high
     - Search each constraint in every side state that changes the captured
       value and keep the largest. Give DE falling before CLK a setup pass
       rule.
     - The DE and SCE tables of edfxtp_1 and sdfxtp_1 have one case for each
       output state with the selected data away from Q, and the build keeps
       the largest value over the cases. DE falling before CLK has a
       ``hold_level`` setup rule.
       ``tests/test_cells.py::test_every_catalogued_constraint_has_cases``
       reads the cases, and
       ``tests/test_build.py::test_constraint_table_keeps_the_largest_case_in_either_order``
       holds a table to the largest of its cases. The full build made both cells' tables at all six corners, and
       ``make gate-lib`` judged them in ``make signoff`` at 83a3954.
       edfxtp_1's DE setup fall table, whose cases use ``hold_level``, still
       misses the 5 ps bound after three rounds and is left out at every
       corner. Its DE setup rise table is left out at four corners and
       sdfxtp_1's SCE setup fall table at tt_125C_1v80_10y. Each stands in
       ``signoff/pending``.
   * - C4
     - Full stress on both device types is not the worst case. The failing case
       is inv_1 with its input held low for 10 years at 125 C, measured with a
       falling input of 1.5 ns slew. This held in a probe run on the extracted
       netlists at 125 C and 10 years, with pMOS-only and nMOS-only stress
       specifications (probe decks not committed). At 1.5 ns and 0.5 fF the
       inv_1 cell_rise is 315.8 ps with pMOS-only stress against 261.5 ps with
       both types aged, and cell_fall is 115.9 ps with nMOS-only stress against
       67.9 ps. On dfrtp_4, nMOS-only stress on the inputs makes CLK to Q
       18.5 to 19.7 ps slower than both at a 1.5 ns clock slew. The library is
       therefore not a worst-case bound at slow input edges.
     - high
     - The written libraries carry the specification's stated stress profile
       and are called the specification's stress case, never a worst case or
       a bound. The pMOS-only, nMOS-only and inputs-nMOS-only profiles are
       study data. The derate study simulates them at 10 years, 25 C and
       125 C and reports how far each lies from the stated profile, in ``make
       study``, outside CI. No profile writes a library or runs in CI. A
       profile library would fail the ageing order checks by construction,
       and profile corners would fit neither CI's per-corner checks nor its
       budget. The slowest profile would not bound a path either, because
       neighbouring stages of a path see opposite stress.
     - Not covered yet, since the study is not built. The guide and the
       README call the aged libraries the specification's stress case.
       Pending rows ``plan:ageing:single_type_stress`` and
       ``plan:study:derate``.
   * - C5
     - The aged-no-faster check rejects correct results, as it did on the first
       build. On dfrtp_4 the RESET_B to Q ``fall_transition`` at a slew of
       1.5 ns is faster when aged, by 1.71 ps at 25 C, 10 years and 16.6 fF,
       and by 1.50 ps at 125 C, 10 years and 0.5 fF. A second simulation at a
       0.5 ps time step gave 1.73 ps and 1.49 ps, so the speed-up is physical,
       not numerical. The delay tables all slow down with age, by at least
       29 ps at 25 C and 65 ps at 125 C.
     - medium
     - None yet. A change of the rule, for example a slowdown required only
       where the driving device is aged and any speed-up confirmed by a second
       run and reported, is a design change that needs its own review first.
     - Still open and listed. Every missed table stands in
       ``signoff/pending`` under ``lagwear-check:aged_no_faster:...`` or
       ``lagwear-check:temperature_order:...`` with its worst point. All 73
       rows are transition tables, and no delay table of the nine cells
       misses either check. ``make check`` fails CI on any miss of the sample
       that is not listed and on a row whose table no longer misses
       (``tests/test_ageing_order.py::test_run_holds_misses_to_the_pending_list``),
       and ``make check-lib`` does the same on the full build. It passed with
       the 73 rows in ``make signoff`` at 83a3954.
   * - C6
     - The sequential views have no minimum pulse width.
     - medium
     - Give clock, gate, set and reset pins a minimum pulse width in the
       catalogue, the decks, Liberty and specify.
     - Not covered yet, since the part is not built. Pending row
       ``plan:constraints:min_pulse_width``.

Review of the constraint plan
-----------------------------

The constraint part was given, with its requirements and the plan as built, to
one reviewer who had no part in it. The reviewer read the catalogue cases, the
deck and the build flow, traced every constraint case of the six cells step by step,
and ran the six dfrtp_4 tables at slews of 0.01 ns with two time-step bounds.
Its findings are K1 to K7.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 28 32

   * - #
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - K1
     - CI never runs the constraint gate. The CI sample builds no constraint
       table, so ``make gate`` judges none, although a miss must fail CI and
       the sample keeps a flip-flop with reset and the clock gate.
     - high
     - Build the sample's constraint tables in CI once the engine is fast
       enough. Leaving them out does not meet the requirement.
     - Covered at one corner. The CI sample builds the constraint tables of
       dfrtp_4 and dlclkp_4 at tt_025C_1v80_fresh, and ``make gate`` judges
       them in every CI run. At the other three CI corners they would not fit
       the budget (K8). Pending row ``plan:constraints:ci_sample``.
   * - K2
     - No target ran the skew sweep on a built table.
     - high
     - Run the sweep on the full build.
     - ``make constraint-sweep`` sweeps the CI sample's tables in CI at the
       corner where the sample holds them, and ``make constraint-sweep-lib``,
       part of ``make signoff``, sweeps the full build's at all six corners
       (``--corners``). On a sample built with constraint tables at the four
       CI corners (``lagwear lib --constraint-corners`` with the four, at
       fc63d1f), all 12 values lay inside their windows.
   * - K3
     - A constraint table whose probes still miss after three rounds left the
       library quietly, and the gate could not see it.
     - high
     - Fail the gate on any table that the build left out.
     - ``lagwear/checks/unseen.py`` fails on a left-out table unless
       ``signoff/pending`` names it with its error, and on a row whose table
       is no longer left out
       (``tests/test_unseen.py::test_unlisted_left_out_table_fails_beside_a_listed_one``,
       ``tests/test_unseen.py::test_stale_pending_row_fails``). In ``make
       signoff`` at 83a3954, ``make gate-lib`` found all 39 left-out tables of
       the full build listed.
   * - K4
     - Gate points ran in every round, although only the last round's are
       used, which wasted 38% of a refined 3 x 3 table's constraint points.
     - medium
     - Simulate gate points once, after the last round.
     - ``simulate_gates`` in ``lagwear/build.py`` runs the delay and
       constraint gate points of the final grids once, after the last round
       (``tests/test_build.py::test_delay_gate_points_run_once_after_the_last_round``).
   * - K5
     - Chained cache keys made every refinement re-simulate nearly all of a
       table's earlier grid points, because the walk order changed.
     - medium
     - Keep earlier points' keys and start added points from the nearest
       earlier grid value.
     - ``Cell.constraint_walks`` in ``lagwear/build.py`` and
       ``tests/test_runner.py::test_walks_join_pending_points_and_fold_cached_ones_into_the_offset``.
       An added point is predicted from the earlier grid and the probes (E6).
   * - K6
     - The 10 ps step bound was checked at slews of 0.5 and 1.5 ns only. At
       0.01 ns one value moved by 0.98 ps.
     - low
     - State the measured worst.
     - ``make numerics`` measures the error of every listed point at the
       production settings against a reference run at a 1 ps bound, and
       ``PRODUCTION`` in ``lagwear/constraints.py`` states the worst
       (``doc/constraint_numerics.md``).
       ``tests/test_constraints.py::test_production_settings_stay_within_half_a_picosecond``
       holds two dfrtp_4 points to the reference in CI.
   * - K7
     - The bisection stopped at a bracket of exactly 0.5 ps, where the
       requirement says under 0.5 ps.
     - low
     - Stop strictly under 0.5 ps.
     - ``lagwear/constraints.py`` and
       ``tests/test_constraints.py::test_bracket_model_counts``.

Review of the faster constraint engine
--------------------------------------

The faster engine was given, with the constraint requirements and the plan, to
one reviewer who had no part in it. The plan placed both edges again for each
skew, raised the time step bound from 10 to 20 ps, let each set-up step settle
for 1 ns, kept the skew sweep on a fixed window and built the CI sample's
constraint tables at the four CI corners. The reviewer ran decks of the four
other sequential cells at tt_125C_1v80_10y with both engines and several
bounds, and read the deck and the tests. Its findings are K8 to K11.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 28 32

   * - #
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - K8
     - The CI sample's constraint tables cannot fit the budget at four
       corners. Each run is about 2.6 times cheaper, but dfrtp_4 still needs
       about 17,000 transients a corner.
     - high
     - Cut the count or take the conflict to the budget.
     - The CI sample builds its constraint tables at tt_025C_1v80_fresh only
       and drops inv_1, nand2_1 and xor2_1, which the budget allows. The
       other three corners stand in ``plan:constraints:ci_sample``.
   * - K9
     - A 1 ns settle for set-up steps is too short. sdfxtp_1 SCD hold rise at
       0.01 and 0.01 ns and tt_125C_1v80_10y moved by 2.44 ps.
     - medium
     - Keep the per-skew placement and the delay settle of about 1.5 ns.
     - ``lagwear/constraints.py`` settles each set-up step for the output's
       settle time, as before.
   * - K10
     - No test read the deck's per-skew placement.
     - medium
     - Test the placement at both ends of the reach and where the leading
       edge changes.
     - ``tests/test_constraints.py::test_deck_places_both_edges_for_each_skew``
       runs the deck's own placement lines in ngspice at six skews.
   * - K11
     - The skew sweep took the bisection's time step and set-up sequence, so
       it could not see an error of either.
     - medium
     - Give the sweep its own 2 ps step, and a hold arc of a cell with a data
       step.
     - The sweep runs at a 2 ps bound
       (``tests/test_constraint_sweep.py::test_deck_runs_one_transient_a_skew``)
       and from time zero through the set-up sequence, while the bisection
       starts from the settled state, so the two share the case but not the
       route. dfrtp_4's ``D.CLK.hold_rising`` is swept as well, a hold with a
       data step whose output falls
       (``tests/test_constraint_sweep.py::test_data_hold_pair_pushes_q_out``).
       dlclkp_4's hold value, which the 20 ps engine placed outside its
       window, lies inside it with the settled-state engine.

Review of the settled-state engine
----------------------------------

The engine that starts each constraint run from a settled state was given, with
the constraint requirements and the plan, to one reviewer who had no part in
it. The plan settled each case's state once per deck and set it as initial
conditions, ran without a global step bound, shared one push-out reference per
related slew, and opened each bracket at a prediction from the neighbouring
values. The reviewer ran decks of all six sequential cells, mostly at
tt_125C_1v80_10y, replayed the bracket rules on the committed tables, and read
the deck. Its findings are E1 to E9.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 28 32

   * - #
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - E1
     - A shared reference with the set-up ramp is wrong where the delay is
       timed from the constrained pin. On dlxtn_2 ``D.GATE_N.setup_rising``
       at tt_125C_1v80_10y the D to Q reference is 390.7 ps with a 0.02 ns
       ramp and 563.0 ps at a 1.5 ns constrained slew, so no skew passes.
     - high
     - Such a reference keeps the point's own constrained ramp and is shared
       only by points with both slews equal.
     - ``constraint_point`` in ``lagwear/constraints.py``;
       ``tests/test_constraints.py::test_reference_is_shared_by_points_that_differ_in_constrained_slew_only``
       and ``tests/test_constraints.py::test_reference_timed_from_the_constrained_pin_keeps_its_ramp``.
   * - E2
     - Without a bound ngspice takes the step up to the window over 50, and a
       hold glitch between two long steps is missed. dlclkp_4
       ``GATE.CLK.hold_rising`` at slews 1.5 and 0.01 ns came out 0.50 ps
       optimistic, and a dlxtn_2 hold glitch of 206 mV read as 139 mV.
     - high
     - Every run has an explicit bound, chosen with its tolerance by the
       numerical study, and the study lists the four kit slew corners of each
       pass rule at tt_125C_1v80_10y.
     - ``PRODUCTION`` in ``lagwear/constraints.py`` and
       ``doc/constraint_numerics.md``.
   * - E3
     - A ``reset`` puts every altered source and load back, so a settled run
       after a reset would see the template's inputs and a 1 fF load.
     - high
     - Apply every wave and load again after each reset, and read each load
       back with a fail token when it differs.
     - ``lagwear/decks/constraint.sp.j2``;
       ``tests/test_constraints.py::test_settled_route_gives_the_value_from_time_zero``.
   * - E4
     - Reference settings can stop with "Timestep too small" at the end of a
       slow constrained ramp.
     - medium
     - A stopped run fails and names the point. The study's reference must
       complete at every listed point.
     - ``lagwear/ngspice.py`` refuses a failed control statement
       (``tests/test_ngspice.py::test_failed_control_statement_raises``), and
       every run of ``make numerics`` completed.
   * - E5
     - At 1.2 CPU s a point the four-corner CI sample does not fit 45 minutes
       on two cores.
     - high
     - Measure the sample's cost with the new engine, and keep the corners
       that fit, with the rest listed.
     - ``plan:constraints:ci_sample`` with the measured figures. With the
       constraint tables at one corner, the CI run at eaafee5 took 42.3
       minutes on two cores (``taskset -c 6,7 .ci/run`` on a clean clone,
       nothing else running).
   * - E6
     - Points that a refinement adds miss a prediction from the earlier grid
       by 11 ps at the median, so they cost about 9 transients each.
     - medium
     - A new grid line runs through the probes of the cells that it splits, so
       its points are corrected by the miss of the probes beside them, and a
       point where a probe ran takes its value.
     - ``_refined_prediction`` in ``lagwear/build.py``;
       ``tests/test_build.py::test_refined_prediction_takes_a_probe_and_corrects_by_its_line``.
   * - E7
     - A prediction from a table that keeps the largest of its cases can miss a
       case by over 100 ps (sdfxtp_1 SCE).
     - medium
     - Each case and side is predicted from its own values only.
     - ``Cell.constraint_walks`` and ``Cell.constraint_checks`` in
       ``lagwear/build.py``.
   * - E8
     - The 0.1 ns lead before the earlier edge moves sdfxtp_1's clock to Q by
       up to 0.72 ps, so a reference run without it counts that as numerical
       error.
     - low
     - Runs from time zero wait the same lead after the set-up sequence.
     - ``tests/test_constraints.py::test_edges_fit_the_window_at_either_end_of_the_reach``.
   * - E9
     - A prediction from a value in the same deck used every digit, and one
       from the cache the six that ngspice prints.
     - low
     - The deck rounds each value up to 0.01 ps before it prints it or a later
       point uses it.
     - ``lagwear/decks/constraint.sp.j2``.

The reviewer also found that the initial conditions reproduced runs from time
zero to 0.001 ps of delay on every cell, including the transparent latch,
dfbbn_2 with set and reset, and hold cases, and that the 16-halving limit never
binds.

Review of Part 4
----------------

The plan of Part 4 (specify blocks, the counter, SDF and timed paths) was given,
with its requirements, to one reviewer with no part in it, who mapped the
counter onto the sample libraries and ran OpenSTA and Yosys on it. Its findings
are P1 to P5.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 28 32

   * - #
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - P1
     - The timed-path gate finds no path at the corners where the sample
       holds no setup or hold table.
     - high
     - Take arrivals from a path report that needs no check, and ask for
       setup and hold reports only where the library holds the checks.
     - ``lagwear/sta/counter.tcl`` reads both arrivals from
       ``report_checks -unconstrained`` and asks for the checks only where
       ``has_checks`` finds the tables
       (``tests/test_timed_paths.py::test_has_checks_finds_setup_and_hold_tables``).
       ``make timed-paths`` runs at the four CI corners, three of which hold no
       constraint table.
   * - P2
     - OpenSTA's reported worst path is not the path that ngspice can time,
       and Yosys ``write_spice`` writes no supplies.
     - high
     - Propagated clocks, one named count transition and path, and a
       transistor-level counter written by Lagwear.
     - ``lagwear/sta/counter.tcl`` sets ``set_propagated_clock`` and the ngspice
       slew on every input, and asks for bit 0's Q rising to bit 3's D rising
       and to bit 0's D falling. ``lagwear/counter.py`` writes the counter
       with ports in ``.subckt`` order
       (``tests/test_counter.py::test_spice_text_names_each_port_in_subckt_order``),
       and the ngspice run checks that the count stood at 0110
       (``tests/test_counter.py::test_simulate_fails_a_count_short_of_0110``).
       The gate passes at one corner in
       ``tests/test_timed_paths.py::test_gate_passes_on_the_sample_library``
       and at the four CI corners in ``make timed-paths``.
   * - P3
     - Yosys 0.69 refuses a timing check with a notifier as a syntax error,
       and warns on real-valued specify parameters.
     - high
     - Timing checks without a notifier, and every time an integer in ps
       under ``timescale 1ps/1ps``.
     - ``lagwear/templates/cell.v.j2``. Yosys reads every model of every
       catalogue cell, and every committed sample model, with no warning
       (``tests/test_verilog.py::test_yosys_reads_each_catalogue_model``,
       ``tests/test_verilog.py::test_yosys_reads_each_committed_model``), and
       refuses the form with a notifier
       (``tests/test_verilog.py::test_yosys_refuses_a_check_with_a_notifier``).
   * - P4
     - The counter's SDF writes every reset arc as zero unless
       ``sta_preset_clear_arcs_enabled`` is set.
     - medium
     - Set it before ``write_sdf``, and hand-check one IOPATH of each arc kind
       and one entry of each timing check kind.
     - ``lagwear/sta/counter.tcl`` sets it first. The hand check interpolates
       each table at the slews and load that OpenSTA reports
       (``tests/test_counter.py::test_sdf_iopaths_are_the_liberty_tables_at_the_reported_slew_and_load``,
       ``tests/test_counter.py::test_sdf_timing_checks_are_the_liberty_tables_at_the_reported_slews``)
       and misses swapped edges
       (``tests/test_counter.py::test_hand_check_misses_swapped_sdf_edges``).
   * - P5
     - Part 4 adds about ten minutes on two cores to CI.
     - medium
     - An allowance of 6 minutes on two cores for Part 4's CI stages, and one
       ngspice process, with one model load, for every playback of a corner.
     - ``make playback`` and ``make timed-paths`` run each corner in one
       ngspice process, two corners at a time on two cores, and CI prints both
       stage times. The playback and the counter of a corner load the models
       once each, not once together. The allowance is not met: in the CI run
       at eaafee5 on two cores Part 4 took about 8.1 minutes, most of it the
       characterisation of the three gates (pending row
       ``plan:ci:part4_time``).

Review of the settled delay runs and the model files
----------------------------------------------------

Two changes cut the cost of the delay decks. Each deck includes only the kit
files that define the three device types of the cells, and each delay point
starts from a settled state, as the constraint points do. The plan was given,
with the requirements, to one reviewer who had no part in it. The reviewer
emulated the settled route with the project's own macros on dfrtp_4, dfbbn_2,
dlclkp_4, nand2_1 and xor2_1, at tt_025C_1v80_fresh and tt_125C_1v80_10y,
compared every value with the route from time zero, and traced the files that
ngspice opens. Its findings are M1 and M2. The fix of M1 was then given to a
second reviewer, whose findings are M3 to M5.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 28 32

   * - #
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - M1
     - With the clock high under reset, a node of dfrtp_4 floats and drifts by
       leakage after the last vector, so its value depends on how long each
       vector is held. A state settled for 1.5 ns at 0.5 fF gave
       ``Q.RESET_B.clear`` 1.79 ps less than the run from time zero at slew
       1.5 ns and 0.551 pF at tt_125C_1v80_10y, and the level checks passed.
     - high
     - Every set-up vector holds for the same 1.5 ns, with every output at
       0.5 fF, whatever the point's load, so one state serves every load of a
       case and side state. A state per load, with the point's own hold, was
       built first and cost 2,185 of the CI sample's 3,750 CPU s in delay
       decks in the CI run at 0ff0ff2, since nearly every probe and gate point
       has its own load. The hold is part of the stimulus, see M3.
     - ``delay_point`` in ``lagwear/characterise.py``;
       ``tests/test_settled_delays.py`` holds the settled route to a run from
       time zero with the same holds to 0.1 ps on clock, reset and clock gate
       arcs, and shows how far the floating nodes move against the earlier
       holds.
   * - M2
     - The cache key hashed only the named template, so a change to the
       settle macros that both deck templates import left cached points in
       place.
     - medium
     - The key holds the text of every template that a deck template imports
       or includes, and a template named at run time is refused.
     - ``template_text`` in ``lagwear/deck.py``;
       ``tests/test_runner.py::test_changed_settle_macros_miss``.

   * - M3
     - Floating nodes are not confined to dfrtp_4. Against holds of the
       point's own settle time at max load and 1.5 ns slew at
       tt_125C_1v80_10y, the set arcs of dfbbn_2 with the clock low move by
       0.48 to 0.54 ps and the gate arc of dlxtn_2 by 0.53 ps, and a 30 ns
       hold would move the reset arc of dfrtp_4 by 2.95 ps. A node of dlxtn_2
       still drifts at 30 ns.
     - medium
     - The 1.5 ns hold is stated as part of the stimulus, with the figures
       that it moves, and the test holds those arcs to their drift.
     - ``doc/guide.rst`` (delay points);
       ``tests/test_settled_delays.py::test_floating_node_moves_an_arc_by_at_most_its_drift``
       on dfrtp_4, dfbbn_2 and dlxtn_2, each within 2 ps.
   * - M4
     - A run from time zero that holds each vector 1.5 ns at max load is no
       reference. Its output is still moving when the edge comes, so dfrtp_4
       ``Q.CLK`` fall lay 74 ps off and its Q stood 0.2 V from the rail.
     - high
     - The test compares the two routes only at loads where the run from
       time zero reaches its rails, and checks those levels.
     - ``tests/test_settled_delays.py::test_run_from_time_zero_starts_and_ends_at_its_rails``.
   * - M5
     - The hold followed each output's max_capacitance (1.5064 ns on dfrtp_4,
       1.5455 ns on xor2_1), so the two outputs of dfbbn_2 held one sequence
       for different times.
     - low
     - Every vector holds ``SETTLE_NS``, 1.5 ns.
     - ``tests/test_characterise.py::test_settled_point_starts_flat_and_its_state_holds_the_sequence``.

The reviewers also found that the chosen model files give the values of the
whole ``tt`` section on a dfrtp_4 deck at tt_125C_1v80_10y, 18 values of 18,
and that ngspice opens exactly the seven model files that the cache digest
hashes. At small loads the emulated settled route agreed with the run from time
zero to 0.02 ps of delay and 0.04 ps of transition on every cell it ran. It did
not run dlxtn_2, edfxtp_1 or sdfxtp_1, and it did not force a failed settle,
which ``tests/test_settled_delays.py`` now does. The second reviewer found the
gates equal to the earlier holds at max load, and dlclkp_4, sdfxtp_1 and the
reset arc of dfbbn_2 within 0.03 ps. A max-load point that follows a
small-load point of the same state in one deck gave the value it gives alone.

Review of constraint grid refinement beyond three rounds
--------------------------------------------------------

Constraint grids now refine up to five rounds, on their gate points as well as
on their probes. The plan was given, with the requirements, to one reviewer
who had no part in it. The reviewer ran the plan's grid rules on copies of
``lagwear/grids.py`` against made-up surfaces, on one core and without
ngspice, and reasoned about the rest. Its findings are G1 to G8. Where a
finding says computed, the reviewer's script ran the case.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 28 32

   * - #
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - G1
     - A gate refinement that splits one axis still lets the steering point
       return to the gate set once its two intervals have been split the same
       number of times, by a later gate split on a shared grid line, by a
       probe split, or by two points of one round that take different axes.
       On a kink surface of the kit grid the point of round 1 was back on the
       gate set of round 3, and 277 of 894 gate-refined random kink tables
       ended so (computed).
     - high
     - After every refinement of a constraint grid, each steering point on
       the new gate set adds the middle of the wider of its two intervals,
       one at a time, until none is left or an axis passes its limit. A table
       whose final gate set still holds a steering point is left out at every
       corner.
     - ``clear_steering`` in ``lagwear/grids.py``;
       ``tests/test_grids.py::test_clear_steering_moves_every_steering_point_off_the_gate_set``,
       ``tests/test_constraint_refinement.py::test_a_table_whose_gate_set_holds_a_steering_point_is_left_out_at_every_corner``.
   * - G2
     - A steering point and the gate point of a later grid at the same place
       differ in the last bits (1.1666666666666665 against
       1.1666666666666667), so an exact match misses them (computed).
     - medium
     - Points match within 1 part in 10^5 of each value, far below the
       spacing that six-digit index values allow.
     - ``tests/test_grids.py::test_steering_points_match_gate_points_that_differ_in_the_last_bits``.
   * - G3
     - A gate miss at one corner refines the shared grid, and a table whose
       probes then miss at the limit was left out at every corner, even where
       every error was zero (computed on a step at one corner only).
     - high
     - The final probes steered nothing, so they judge each corner on its
       own, for delay and constraint tables alike. A table is left out only
       where its final probes or gate points miss.
     - ``probe_misses`` in ``lagwear/build.py``;
       ``tests/test_constraint_refinement.py::test_a_table_that_misses_at_one_corner_is_left_out_there_only``,
       ``tests/test_build.py::test_probe_misses_leave_out_only_the_corners_that_miss``.
   * - G4
     - Rounds are bounded but grid size is not. A step in the related slew
       makes every probe of its column miss, and splitting both axes doubles
       the constrained axis every round, to 9 x 129 after six rounds
       (computed).
     - high
     - A constraint grid holds at most 15 values on an axis, and a
       refinement past that is not made. A probe that split only the axes
       whose estimated error was at least a quarter of the other's was tried
       on edfxtp_1 at tt_025C_1v80_10y and tt_125C_1v80_10y and dropped. Its
       enable setup rise grid grew to 13 x 7 with 16 probe misses in round 4,
       where splitting both axes passed every probe on 8 x 8 in round 3.
     - ``CONSTRAINT_AXIS_VALUES`` in ``lagwear/grids.py``;
       ``tests/test_constraint_refinement.py::test_a_refined_grid_over_the_axis_limit_is_refused``.
   * - G5
     - Nothing bounded the Liberty file of a cell, which ``liberty.write``
       refuses over 50 KB only after every simulation. At 17 x 17 the twelve
       constraint tables of sdfxtp_1 come to within 0.5 KB of the limit with
       the delay tables on their kit grids.
     - medium
     - The axis limit of 15 values keeps every sequential cell under the
       limit with every constraint table full. sdfxtp_1 and dfbbn_2 then take
       about 43 KB.
     - ``tests/test_liberty.py::test_a_cell_with_every_constraint_table_at_the_axis_limit_fits_the_size_limit``.
   * - G6
     - The plan only adds points, so it cannot bring the full build from 17.0
       to 16 CPU hours by itself.
     - high
     - Constraint probes run only in the cases and side states that were
       largest at one of the four grid points around them, as delay probes
       do. Gate points still
       run in every case and side state, so the gate is not eased. A side
       state that peaks inside a cell can then steer no refinement, but the
       gate still judges it.
     - ``Cell.constraint_checks`` in ``lagwear/build.py``;
       ``tests/test_constraint_refinement.py::test_probes_run_only_in_the_walks_largest_around_them``;
       the cost is measured by ``make bench``.
   * - G7
     - A gate point of an unchanged cell can still run again, since its
       prediction, part of its cache key, draws on grid values beyond its
       cell (computed, 8 of 24 points). Nothing stale is judged, but a point
       run again may move by up to the 0.5 ps resolution.
     - low
     - Kept. A rerun point is a fresh simulation of the final grid.
     - not covered by a test.
   * - G8
     - A study of two corners undercounts the rounds that a grid shared by
       six corners needs, and a refinement that adds no interval cannot occur
       with points strictly inside their intervals, so its test needs a stub.
     - medium
     - The round limit comes from the study and is checked by the full
       build. A refinement asked for with no missed point fails instead of
       looping.
     - ``tests/test_grids.py::test_refine_without_a_miss_fails_instead_of_looping``,
       ``tests/test_grids.py::test_refinements_without_a_miss_fail``.

Review of the minimum pulse width plan
--------------------------------------

The plan for minimum pulse width tables (finding C6) was given, with the
requirements, to one reviewer who had no part in it, before any of it was
built. The plan gives each clock, gate, set and reset pin that the kit gives a
``min_pulse_width`` group a 1-D table over the pin's own transition, found by
the constraint bisection on the time between the pulse's two 50% crossings,
refined and gated as the constraint tables are, written in Liberty with the
pin as its own ``related_pin`` and left out of the Verilog models. The
reviewer ran dfrtp_4 and dlclkp_4 at tt_025C_1v80_fresh in ngspice from time
zero (reltol 3e-6, 20 ps step bound), with a pulse narrower than its ramps
taken as the triangle of the two ramps, and read Liberty files with OpenSTA
3.1 and Yosys 0.69. Its findings are M1 to M13. None is covered yet, because
the part is not built (``plan:constraints:min_pulse_width``).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - Finding
     - Severity
     - Fix in the design
   * - M1
     - A ``hold_level`` rule over a window from the trailing edge fails good
       pulses at slow slews. dfrtp_4's RESET_B pulse at 1.5 ns leaves Q low
       from 1.5 ns wide but passes only from 2.3 ns, which is past the 2 ns
       reach, and dlclkp_4's blocking CLK low pulse passes only from 2.0 ns
       where 1.0 ns gates GCLK correctly. signoff's pulse 30% short of 2.0
       or 2.3 ns then still works.
     - high
     - Judge reset, set, latch gate and clock gate pulses by the delay from
       the leading edge, pushed out by at most 10% against a wide pulse, and
       by the output level at the end of the run.
   * - M2
     - One start state per table misses the worst output edge. dfrtp_4's CLK
       low pulse at 0.01 ns needs 0.195 ns for Q rising and more than
       0.225 ns for Q falling, and its RESET_B pulse needs 0.35 ns with CLK
       low against 0.31 ns with CLK high.
     - high
     - Run each clock pulse for both data levels and each set or reset pulse
       in the side states of its clear or preset arc, and keep the largest,
       with tests of unequal values in both orders.
   * - M3
     - The deck alters the related and the constrained edge as two sources,
       which for a pulse are one, so only the leading edge survives. Putting
       both edges in one PWL at slow slews gives time points that go
       backwards, and ngspice 45 then simulates a full-swing pulse of
       another width with only a warning (``non-increasing PWL time
       points``) that the parser does not treat as an error.
     - high
     - Build one PWL per pulse, the triangle of the two ramps where the
       width is under the full-swing ramp time. Treat the warning as fatal.
       Test the corner times just under and just over that width.
   * - M4
     - The sample's pulse tables add about 1 to 1.3 minutes on two cores to
       a CI run already over its 45-minute budget (estimated, not timed).
     - high
     - Time it, and name in the plan which part of CI gives way.
   * - M5
     - The push-out trigger is chosen by pin name, so for a pulse it is
       always the trailing edge. A CLK high pulse on dfrtp_4 then times CLK
       falling to Q rising, about -1.63 ns, and the reference run fails.
     - medium
     - Name the trigger as the leading or the trailing edge.
   * - M6
     - Rules written for a rising clock do not fit dfbbn_2's CLK_N, whose
       falling edge captures. With edfxtp_1's DE low, Q holds at every
       width, so the search has no boundary.
     - medium
     - Write the rules by active and inactive clock phase, and give
       edfxtp_1 DE high and sdfxtp_1 SCE low and high as side states.
   * - M7
     - The skew reach allows negative widths, which reverse the PWL corners,
       and a 2 ns reference pulse at a 1.5 ns slew is a triangle at 90% of
       VDD.
     - medium
     - Clamp the width at zero, reach to the full-swing ramp time plus 2 ns,
       and take the reference from a full-swing pulse.
   * - M8
     - The grid, gate, prediction, table and Liberty template code is 2-D
       throughout (``grids._axis`` refuses an axis of one value, ``Table``
       needs ``index_2``).
     - medium
     - Add a 1-D path with linear interpolation, probes at midpoints and gate
       points at thirds, with its own tests, under the same 5 ps bound.
   * - M9
     - signoff's own pulse shape under the ramp time is not documented. At
       1.5 ns every limit measured lies under the 2.5 ns ramp, so every one
       is a runt pulse.
     - medium
     - State in the guide that a pulse is the triangle of the library's
       ramps, and name it in ``[models] differs`` if signoff's differs.
   * - M10
     - A push-out bound on one side accepts a clock-to-Q that is too fast.
       dfrtp_4's low pulse at 1.5 ns gives Q 15 to 18% early at 0.905 to
       0.95 ns wide.
     - low
     - Name it in the guide as a known weakness, or judge it apart at the
       table value, and keep it out of the search.
   * - M11
     - The skew sweep runs only at 0.01 ns slews, where no pulse is a
       triangle.
     - low
     - Add one pulse sweep at a 1.5 ns slew.
   * - M12
     - Yosys 0.69 refuses ``$width`` with three arguments ("Unsupported
       specify rule type") and with two (a syntax error).
     - low
     - Quote both in the guide where the models leave ``$width`` out.
   * - M13
     - The size check of the Liberty writer does not count pulse groups,
       about 0.5 KB each at 15 values and 2 KB for dfbbn_2's four.
     - low
     - Count them where the writer checks the 50 KB limit.

The reviewer also found the following sound. OpenSTA 3.1 and Yosys 0.69 read a
``min_pulse_width`` group with ``related_pin`` equal to the pin and a 1-D
``related_pin_transition`` template with no message, and OpenSTA takes the
high pulse from ``rise_constraint`` and the low pulse from
``fall_constraint``. Values that are not raised to the ramp time are right,
since at 0.7 x 2.5 ns both of dfrtp_4's clock pulses still work. dfrtp_4's
high pulse is limited by the slave latch (Q falls back below 0.186 ns at
0.01 ns), its boundary in width was clean in scans 1 to 5 ps apart at 0.01,
0.5 and 1.5 ns, three histories moved it by about 1 ps, and a pulse 30% short
of the limit failed in every case tried.

Review of the power plan
------------------------

The plan for internal power and leakage power groups was given, with the
requirements, to one reviewer who had no part in it, before any of it was
built. The plan measures each leakage state after a set-up sequence as the
average supply current of a flat transient, measures the energy drawn from
VPWR and VPB in every delay point and in input edges that move no output,
subtracts the load's full CV\ :sup:`2` where the output rises, and keeps the
tables on the kit's grids. The reviewer ran about 80 s of small ngspice runs
of inv_1, nand2_1, dfrtp_4 and dfbbn_2 at tt_025C_1v80_fresh, among them a
delay deck rendered by the project's code with two supply-current integrals
added, and read the kit's tt_025C_1v80 library. Its findings are W1 to W14.
None is covered yet, because the part is not built
(``plan:power:internal_and_leakage``). Energies are at a 0.01 ns slew and a
0.5 fF load unless a finding says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - #
     - Finding
     - Severity
     - Fix in the design
   * - W1
     - A flat transient cannot measure leakage. inv_1 with Y low draws
       0.00595 nW at its operating point, while after an edge in the same
       run the average over 20 to 40 ns is 0.057 nW and over 30 to 40 ns
       -0.112 nW.
     - high
     - Take each state's leakage from a DC operating point with the settled
       values as node sets, then check the output levels of its ``when`` and
       that the stored nodes held.
   * - W2
     - ngspice's default gmin of 1e-12 S hides the low-leakage states at
       25 C. nand2_1 with both inputs low gives 0.00333 nW at gmin 1e-12 and
       0.0000210 nW at 1e-15, against the kit's 0.0000301 nW.
     - high
     - Name the gmin of the leakage runs (1e-15 or lower), with a test that a
       further tenfold drop moves no state by more than 1%.
   * - W3
     - The state of a data input's own power is open. dfrtp_4's D rise plus
       fall is 5.58 fJ with CLK high, as in the kit, and 32.4 fJ with CLK low.
     - high
     - Name each input pin's power state in the catalogue, apart from its
       capacitance state.
   * - W4
     - Some input pins' rise and fall energies nearly cancel, so the 1.35
       factor on their sum judges numerical detail. dfrtp_4's RESET_B gives
       -5.864 and 5.872 fJ, a sum of 0.008 fJ that is 0.032 fJ with a window
       8 ns longer.
     - high
     - Give rise and fall one window end, measure these sums before the
       build, and list each that misses with its measured error.
   * - W5
     - The plan adds about 1.5 to 3 minutes on two cores to a CI run already
       over its budget (estimated, not measured).
     - high
     - Measure it with ``make bench`` first, take leakage from operating
       points in the existing deck, and state what CI gives up.
   * - W6
     - The energy's side state is not named. dfrtp_4's RESET_B to Q fall
       takes 45.9, 46.5, 61.6 and 61.4 fJ in its four side states, whose
       delays differ by 0.3 ps.
     - medium
     - Take the largest energy over the side states that the ``when``
       allows, with a test of unequal values in both orders.
   * - W7
     - The kit's output tables differ from the plan's. They carry plus half
       CV\ :sup:`2` on rise and minus half on fall, and subtract the related
       input pin's own power (nand2_1 A to Y rise 9.34 fJ in all against the
       kit's 3.73 fJ).
     - medium
     - Keep the total from the supplies, which is what signoff judges, split
       the load's CV\ :sup:`2` in halves as the kit does, and say in the guide
       that the related pin's power is not subtracted.
   * - W8
     - Four decimals lose power and leakage values. 0.0000210 nW prints as
       0.0000, which signoff's factor fails outright.
     - medium
     - Write power and leakage with five significant digits, with a test of
       a value under 5e-5 and a negative one.
   * - W9
     - dfbbn_2's power groups add about 13 KB, which may take its file over
       50 KB (estimated from the other files).
     - medium
     - Size dfbbn_2 with its power groups at its densest grids before
       building, and state what gives way.
   * - W10
     - Leakage times the window is below 0.1 fJ against energies of at least
       50 fJ, yet subtracting it in the deck ties delay points to leakage
       runs.
     - low
     - Subtract it in Python after both are known.
   * - W11
     - Some cases have no rule. inv_1 A and xor2_1's inputs have no edge
       that leaves the output still, the clear arc has no rising table (the
       kit writes a scalar 0), and the kit has power groups for set released
       under reset, an arc that Lagwear does not have.
     - low
     - Write each case down as no group, a scalar 0 or a pending row.
   * - W12
     - Power templates need ``power_lut_template`` with
       ``input_transition_time`` and ``total_output_net_capacitance``, which
       the writer's ``lu_table_template`` names do not give.
     - low
     - Write the kit's power templates from its header.
   * - W13
     - A hand check of an inverter's energy against CV\ :sup:`2` cannot see
       the internal share, which is 1.2% at the largest load.
     - low
     - Test the slope of energy over load against V\ :sup:`2` within 0.2%,
       and the integral against a run with a ten times smaller step bound.
   * - W14
     - Editing ``settle.j2`` would run every constraint point again, since
       the constraint deck imports it.
     - low
     - Give leakage a template of its own.

The reviewer also found the following sound. Energy in pJ as V\ :sup:`2`
times pF and leakage in nW follow the kit's units, and VPWR with VPB is the
right set of supplies (VPB carries 2.9 of 45.9 fJ on RESET_B to Q). In the
settled delay deck, with both supply currents saved, the integrals match runs
from time zero within 0.02 fJ, and the deck's stop misses at most 0.16 fJ.
The kit's input-pin power is the raw supply energy. dfbbn_2 with set and reset
both low holds Q high and Q_N low in either order, as the kit's
``clear_preset_var1`` and ``clear_preset_var2`` say. Every kit leakage state
of dlclkp_4, dlxtn_2, edfxtp_1 and sdfxtp_1 can be reached by the plan's
order, by reading.

Review of the side-change refinement plan
-----------------------------------------

Where the slowest side state of a delay table changes inside a grid cell, the
kept table bends there, and the probe at the middle of the cell can lie off the
bend. The plan estimates each side-change cell's interpolation error from
quadratic predictions of each side state and lets an estimated miss refine the
grid, never leave a table out. One reviewer who had no part in it was given the
requirements and the plan, which at that time split every flagged cell at its
middles. The reviewer ran dfrtp_4's ``Q.RESET_B.clear`` at the four CI corners
and xor2_1's ``X.B.combinational`` when A at tt_025C_1v80_fresh on the kit grid
and on lattices at eighths of chosen cells, and no other cell or arc. Its
findings are S1 to S5. After the review the refinement draws one slew line and
one load line a round through the worst estimate of the table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - #
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - S1
     - The estimate flags cells that hold. In the clear arc's
       ``fall_transition`` at slews 0.650743 to 1.5 ns and loads below
       5.165 fF, 28 to 63 of 98 lattice points per corner are estimated
       misses (worst 1.75 of the bound) while runs give at most 0.75. The
       quadratic prediction lies up to 7.3 ps from the run there.
     - high
     - One pair of lines a round per table instead of a split of every
       flagged cell, which took the grid to 8 x 8 instead of 8 x 10.
     - Not covered. The estimate still flags these cells, and the worst
       estimate of the CI sample lies in one of them.
   * - S2
     - The estimate finds the bend cell for the wrong reason. In the cell at
       slews 0.650743 to 1.5 ns and loads 5.165 to 16.6 fF the worst run lies
       at 0.9692 ns and 15.17 fF (1.12 of the bound at tt_025C_1v80_10y),
       where the estimate gives 0.81. Its worst estimate lies at 6.594 fF,
       where the run gives 0.65.
     - medium
     - None yet.
     - Not covered. The line at 0.969214 ns passes through the bend, and
       ``tests/test_sample_points.py::test_clear_fall_transition_holds_where_the_largest_side_changes``
       holds the known point, but a bend that the estimate misses stays
       unrefined.
   * - S3
     - A split driven by a false estimate can move a table towards the
       bound. After a split at the middle slew 1.07537 ns, the point
       0.8631 ns and 0.638 fF went from 0.58 to 0.93 of the bound.
     - medium
     - Lines through the worst estimate rather than the middles.
     - Not covered in general. The CI sample no longer has the line at
       1.07537 ns.
   * - S4
     - Only exact ties keep two side states at a corner, so differences under
       0.01 ps make side-change cells (2 of 19 in the clear arc's
       ``fall_transition`` at tt_125C_1v80_fresh).
     - low
     - None. Their estimates are 0.84 and 0.70 of the bound.
     - ``tests/test_grids.py::test_a_tie_at_a_corner_keeps_both_sides``
       holds the exact rule.
   * - S5
     - An estimate round uses one of the three rounds that probe misses also
       need.
     - low
     - None. The limit stays one count.
     - Not covered.
