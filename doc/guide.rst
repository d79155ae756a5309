User guide
==========

Design
------

Lagwear writes fresh and BTI-aged Liberty views of sky130_fd_sc_hd cells from
its own ngspice runs. It starts from the kit's layout of each cell, extracted
with capacitance by ``signoff extract``, since the plain kit netlists carry no
wiring. For each corner it writes a copy of that netlist in which every
transistor's gate sits behind its own series voltage source. The source holds
the threshold shift that the ageing model gives that transistor, and it is
0 V in a fresh netlist, so fresh and aged decks differ only in source values.
``doc/ageing.rst`` describes the model and the sources.

The aged libraries carry the stress profile that the ageing specification
states. The shipped specification stresses both device types fully at every
input, and every gate on an internal net is taken as fully stressed. The
libraries are the specification's stress case, not a worst case or a bound,
since at a slow input edge a cell aged on one device type only can be slower.
The pMOS-only, nMOS-only and inputs-nMOS-only profiles are data for the derate
study only, which will run them outside CI in ``make study`` and write no
library from them. Neither the study nor the profiles are built yet
(``plan:ageing:single_type_stress``, ``plan:study:derate``).

Each deck holds points of one cell at one corner and runs as one ``ngspice -b``
process with one thread, so the device models load once per deck. A deck does
not read the kit's whole ``tt`` section, whose legacy and RF models take 9 s
to load. It sets the section's five parameters and includes only the kit files
that define nfet_01v8, special_nfet_01v8 and pfet_01v8_hvt, the devices of the
hd cells, which load in 0.2 s (``MODEL_FILES`` in ``lagwear/ngspice.py``). A
test runs one stage with all three devices both ways and requires the same
values (``tests/test_ngspice.py``). ``joblib.Parallel`` runs as many decks at
once as ``--jobs`` says, by default one a core. On two cores every cell and
corner is one delay deck, with its capacitance points in a deck of their own.
With more cores than cells and corners, each is split into decks of at least
30 points so that every core is busy. Delay and constraint points are shared
out apart, since a constraint point runs several transients. ``joblib.Memory`` keeps every measured
point under ``build/cache``, keyed by the deck template, the netlist, the
model lines and every file that they reach, the ngspice and Lagwear versions
and the point itself, so a rebuild simulates only what changed. A cache entry that cannot be
read, or that lacks a measure, is simulated again. Lagwear writes one complete
Liberty file per cell and corner and then merges the cells of each corner into
one library.

Normal operation
----------------

Set ``PDK_ROOT`` to the folder that holds ``sky130A``. ``make lib`` creates
the Python environment, extracts each cell, and characterises the cells named
in the Makefile's ``CELLS`` at the six corners. ``make ci`` runs the CI stages
one after another (the pending list check, the sample build with its Verilog
models, the unseen-point gate, the constraint skew sweep, the specify playback,
the counter's timed paths, the Id-Vg shift sweep, the own checks,
``signoff run signoff/sample.toml`` and pytest), prints the time of each stage
and ends with the pending list. ``lagwear lib`` prints a line as each deck
ends, with the cell, the corner, the points run so far out of those to run, the
transients and the elapsed time, and a summary with the model loads and cache
hits.

A known error, such as an unknown corner or cell, a garbled specification,
catalogue or netlist, a missing extracted netlist or a failed ngspice run,
stops the command with one line that starts with ``lagwear: error:`` and
names the file, key or deck, and exit status 2. Corners and cells are judged
before any netlist is read. The build writes these files.

=====================================  =====================================================
Path                                   Contents
=====================================  =====================================================
``build/extracted/CELL.spice``         kit layout extracted by ``signoff extract``
``build/CORNER/CELL.sp``               netlist with a gate source on every transistor
``build/CORNER/CELL.sp.shifts.tsv``    type, gate net, stress and shift of each transistor
``build/liberty/CORNER/CELL.lib``      one-cell library
``build/liberty/CORNER.lib``           merged library of the corner
``build/verilog/CORNER/CELL.v``        Verilog model with the corner's specify block
``build/counter/CORNER``               the mapped counter, its SDF and its timed paths
``build/sample/CORNER.lib``            merged library of the CI sample
``build/sample/liberty``, ``tables``   the CI sample's one-cell libraries and tables
``build/sample/verilog``               the CI sample's Verilog models
``build/tables/CORNER/CELL.json``      every table and its gate values in full precision
``build/checks``                       reports of the shift sweep and the own checks
``build/runs``                         decks and ngspice output, one folder a deck
``build/sample/runs``                  the CI sample's decks and ngspice output
``build/cache``                        measured values of each point, kept by joblib
=====================================  =====================================================

Decks run under the ``runs`` folder of the output folder, so the CI sample and
the full build can run side by side. A build holds its run folder while it
runs, and a second build over the same folder stops with an error.

All corners are process tt at 1.8 V. A library is named after its corner, for
example ``lagwear_sky130_fd_sc_hd__tt_125C_1v80_10y``, and its cells keep the
kit's names.

======================  ===========  ========  =====
Corner                  Temperature  Age       In CI
======================  ===========  ========  =====
``tt_025C_1v80_fresh``  25 C         0         yes
``tt_025C_1v80_1y``     25 C         1 year    no
``tt_025C_1v80_10y``    25 C         10 years  yes
``tt_125C_1v80_fresh``  125 C        0         yes
``tt_125C_1v80_1y``     125 C        1 year    no
``tt_125C_1v80_10y``    125 C        10 years  yes
======================  ===========  ========  =====

Cell catalogue
--------------

You describe each cell in ``cells/CELL.toml``. Each ``[[pin]]`` gives its
name and direction, and an input gives ``capacitance_state``, the level of
every other input while its capacitance is measured. Each ``[[arc]]`` gives
``pin``, ``related_pin``, ``timing_type``, ``timing_sense`` and an optional
``when``, and one ``[[arc.case]]`` for each output edge. A case sets every
input in ``start``, applies the vectors of ``steps`` in turn, then applies one
entry of ``sides`` for each side state, and finally moves the related pin as
``edge``. ``output`` says whether the output rises or falls. The reset arc of
dfrtp_4 loads a 1 into the flip-flop and drops RESET_B in four side states::

    [[arc]]
    pin = "Q"
    related_pin = "RESET_B"
    timing_type = "clear"
    timing_sense = "positive_unate"

    [[arc.case]]
    output = "fall"
    start = "RESET_B=0 CLK=0 D=1"
    steps = ["RESET_B=1", "CLK=1", "CLK=0"]
    sides = [["D=0"], ["D=1"], ["CLK=1"], ["CLK=1", "D=0"]]
    edge = "RESET_B=0"

An arc with a ``when`` condition is built only in side states that meet it,
before and after the edge, and the catalogue reader refuses a side state that
breaks it. Two arcs between the same pins, such as the positive and negative
unate arcs of xor2_1, differ by their ``when``, which becomes part of the arc's
key (``X.A.combinational.!B``).

The cell's sequential group comes from a ``[ff]``, ``[latch]`` or
``[statetable]`` table, whose ``variables`` name the two state variables (for
a statetable, the input list and the internal node) and whose other keys are
written as the group's attributes. The clock gate sets
``clock_gating_integrated_cell`` at the top, marks its pins with
``clock_gate_clock_pin``, ``clock_gate_enable_pin`` and
``clock_gate_out_pin``, gives GCLK a ``state_function`` and declares its latch
node as an ``internal`` pin with ``internal_node``. A scan flip-flop's inputs
carry ``nextstate_type``.

Each ``[[constraint]]`` gives ``pin``, ``related_pin`` and ``timing_type``,
and one ``[[constraint.case]]`` for each way of reaching a table. A case sets
the inputs as a delay case does, then names the constrained ``edge``, the
``related`` edge, the pass ``rule`` (``push_out`` or ``hold_level``), the
``output`` it judges and the ``level`` that output must reach or keep.
``trigger`` names the pin whose edge starts the push-out delay, the related pin
unless you name the constrained pin, as a latch's D setup does. Several cases
may write one table, one for each state that changes the captured value, and
the table keeps the largest.

Delay points
------------

Each point is one transient that starts from the state that its case and side
state leave the cell in. A deck settles each such state once, as the
constraint decks do. It takes the plain operating point of the first vector and
runs the set-up steps and side vectors with sharp edges of 0.02 ns. Each vector
holds for 1.5 ns, with every output at 0.5 fF and at the step bound of a 0.5 fF
point. The deck keeps the voltage of every net of the cell at the end. Each
point of that state, at any slew and load, starts at time zero from those
voltages, set as ``.ic`` values through ``alterparam`` and ``reset``, with
each input at its settled level and its own load on the measured output. The
measured edge starts 0.1 ns later and follows the kit's driver waveform, a ramp
that takes the slew divided by 0.6 for the full swing. The window runs for the
ramp plus the point's settle time, 1.5 ns plus 7 ns times the load's share of
the output's max_capacitance. At max_capacitance the output slew nears the
kit's 1.5 ns max_transition, so the slowest output still comes within 10% of
its rail. Delay is taken from 50% of the input to 50% of the output and
transition from 20% to 80% of the output, all thresholds read from the kit's
header.

The 1.5 ns hold of each set-up vector is part of the stimulus, because some
cells leave a node floating, and it drifts by leakage for as long as the vector
holds. The hold does not depend on the point's load. Against the earlier runs
from time zero, which held each vector for the point's own settle time, the
reset arc of dfrtp_4 with the clock high under reset comes out 1.8 ps faster at
max_capacitance, and the set arcs of dfbbn_2 and the gate arc of dlxtn_2 move
by about 0.5 ps (``tests/test_settled_delays.py``). A run from time zero with
the same holds gives the same delay and transition to 0.1 ps on a flip-flop's
clock edges, its reset and the clock gate at tt_125C_1v80_10y, at loads where
the output reaches its rail within the hold. The runner keeps the points of
one state together in one deck, so that a deck settles few states.

The output must be within 10% of VDD of its starting rail when the edge starts
and of its final rail at the end of the window, or the build stops and names
the point. A measure that fails in ngspice stops the build too. Across side
states, the table keeps the slowest delay and, independently, the largest
transition, so the two values of one point may come from different side
states. Pin capacitance is the charge drawn over an edge of 0.05 ns slew divided
by VDD, for a rising and a falling edge.

A gate can remember its last input edge too. With both inputs of xor2_1 high,
the node between the pMOS of its NOR stage floats, and the level that an input
edge leaves there lasts for microseconds. Each case of xor2_1 therefore runs in
two side states, from the DC state and 1.6 ns after the related pin made its
opposite edge. The table below gives ``X.B.combinational`` when A at
tt_025C_1v80_fresh, a slew of 0.988 ns and a load of 0.76 fF, in ps.

==========================  ========  ===============
State before the B edge     Delay     Rise transition
==========================  ========  ===============
DC state                      349.90           158.74
B rose 1.6 ns before          337.54           168.52
B rose 3.1 ns before          338.76           167.49
==========================  ========  ===============

The table therefore keeps the delay of the DC state and the transition after
the edge.
``tests/test_sample_points.py::test_xor_rise_transition_holds_after_the_input_rose``
holds the sample table to the run 3.1 ns after B rose.

Grids and the accuracy gate
---------------------------

Each output edge of an arc has one grid for its delay and transition tables,
shared by every corner and age of the cell. It starts on the kit's 7 x 7 grid
for that arc. In each round the build simulates the grid, then two off-grid
sets of that grid.

=====  =========================================================================  =================
Set    Points                                                                     Use
=====  =========================================================================  =================
grid   the table's own slews and loads                                            the written table
probe  the middle of every cell of the grid                                       refinement
gate   one third and two thirds of the way across every cell, along its diagonal  the accuracy gate
=====  =========================================================================  =================

A probe point misses when bilinear interpolation of the table lies further
from the simulated value than 5% of it or 2 ps, whichever is larger. Where a
probe misses at any corner, the slew and load intervals that hold it gain their
middles, rounded to six significant digits, and the next round runs. At most
three rounds refine a delay grid. The probes of the final grid steered nothing,
so they judge each corner on its own. A table whose final probes miss at a
corner is left out of that corner's library, named on the build's output with
its worst error, and listed in ``left_out`` of its JSON file. Points that did
not change come from the cache, so a round simulates only new points.

Where an arc has several side states, a probe or gate point is simulated in the
side states that were slowest, for delay or for transition, at any of the four
grid points around it. A side state that is slowest at none of the four is not
simulated there.

Where the four corners of a grid cell keep different side states, the kept
table bends inside the cell where the slowest side state changes, and the probe
at the middle can lie off the bend. A corner keeps every side state that ties
for its value. In such a cell the build also estimates the table's error
without simulating. It predicts each side state from its own grid values,
quadratic in each axis through the three nearest grid values, on a lattice at
eighths of both intervals, and holds the largest prediction against the
interpolation of the kept table under the same bound. Where the estimate
misses, the grid gains a slew line and a load line through the worst estimated
point of the table over all cells and corners, rounded to six significant
digits, so that the table can bend there. One pair of lines a round is enough
for a bend that crosses several cells, since each line runs through all of
them. Such a round counts against the same limit of three. The estimate only
steers the grid. At the round limit it changes nothing, and only simulated
probes and gate points leave a table out.

In the CI sample the estimate refines one grid once, that of the falling edge
of dfrtp_4's ``Q.RESET_B.clear``, with lines at 0.969214 ns and 0.638378 fF,
from estimates of its ``fall_transition``. At tt_025C_1v80_10y, 0.988 ns and
9.26 fF the largest side state gives a fall transition of 84.10 ps, against
88.42 ps on the kit grid and 85.40 ps on the refined grid
(``tests/test_sample_points.py::test_clear_fall_transition_holds_where_the_largest_side_changes``).
The estimate is a weak guide. Its quadratic predictions across wide cells can
lie a whole bound from the runs, so it flags cells that hold and can miss the
worst point of a bend. ``doc/design_review.rst`` lists the cases.

The gate points of the final grid are stored with each table in
``build/tables/CORNER/CELL.json``. The build compares them with the tables
under the same bound, and a table that misses at a corner is left out of that
corner's library and listed in ``left_out``. ``make gate`` (the CI sample) and
``make gate-lib`` (the full build) judge the tables again from the JSON files
and write ``unseen.txt`` under ``build/sample/checks`` and
``build/checks/lib``. They fail on any table that misses, and
on a left-out table that ``signoff/pending`` does not name. The gate never
moves a grid.

``make bench`` builds every cell at every corner from an empty cache and writes
``build/bench/bench.txt``, with the transients, model loads and CPU time of
each cell and corner, the points of its written delay tables, and the ratio of
the two.

Constraint tables
-----------------

A constraint value is a skew in ns between the 50% crossings of the
constrained edge and the related edge. For setup and recovery the constrained
edge comes that much before the related edge, for hold and removal that much
after it, so in every table a larger skew is safer and the value is the
smallest skew that passes. A negative value is written as it is.

Each point starts from the state that its case's set-up sequence leaves the
cell in. The deck settles each state once: it takes the plain operating point
of the case's first vector, sets it as the initial conditions of every net of
the cell, and runs the set-up sequence, each step settling for the output's
settle time. It then keeps the voltage of every net at the end. Every run of a
point starts at time zero from those voltages, set as ``.ic`` values through
``alterparam`` and ``reset``, with each input at its settled level. The earlier
of the two edges starts 0.1 ns later, the related edge has the point's
related-pin slew and the constrained edge its own slew, and the run ends one
settle time after the later edge. Every output drives 0.5 fF, since the tables
have no load axis, and skews stay within 2 ns of the related edge. A run from
time zero through the whole sequence, with the same 0.1 ns lead, gives the same
value to 0.1 ps (``tests/test_constraints.py``), and the study of the next
paragraph and the skew sweep run that way.

The time step bound and the tolerances are those of ``PRODUCTION`` in
``lagwear/constraints.py``, chosen by the numerical study ``make numerics``.
The study bisects every case and side of a fixed list of points to 0.01 ps at
several settings and at a reference run from time zero with a 1 ps bound and a
tighter ``reltol``, and ``doc/constraint_numerics.md`` reports each setting's
error and cost. The list holds the worst probe or gate point of every table
that an earlier build left out, and the four kit slew corners of each pass rule
at tt_125C_1v80_10y. The production settings stay within 0.5 ps of the
reference at every point of it.

==============  ==================================================================
Rule            A skew passes when
==============  ==================================================================
``push_out``    the output ends within 10% of VDD of ``level`` and its delay from
                the trigger edge is at most 10% (the kit's
                ``violation_delay_degrade_pct``) above the delay at a 2 ns skew
``hold_level``  the output stays within 10% of VDD of ``level`` from the related
                edge to the end of the run
==============  ==================================================================

The search runs inside the deck and opens at a prediction of the value. It
judges the predicted skew, then takes a first step towards the other side, and
pushes that end by doubling its distance from the prediction, at most six
times, before it tries the end of the reach. A bracket that never straddles
stops the build with the arc and point named. Bisection stops when the bracket
is under 0.5 ps wide or after 16 halvings, and the passing end, rounded up to
0.01 ps, is the value. Each case and side is predicted from its own values.

=====================================================  ==========================================  ===========
Point                                                  Prediction                                  First step
=====================================================  ==========================================  ===========
first point of a walk in the first round               none, judged at 0                           2 ns
first-round point with one earlier neighbour           that neighbour's value                      16 ps
other first-round points                               extrapolated along the row, or carrying     4 ps
                                                       the step from the row above
point that a refinement adds                           the earlier grid, corrected by the probes   0.98 ps
                                                       on its new grid line, or its probe's value
probe and gate points                                  the grid, quadratic in each axis            0.98 ps
=====================================================  ==========================================  ===========

A first step of 0.98 ps needs one halving to get under the resolution. The
push-out reference, the delay at a skew of 2 ns, runs once a deck for each state
and related slew, with the constrained edge on the 0.02 ns set-up ramp. Where
the delay is timed from the constrained pin, as on a latch's data pin, the
reference keeps the point's own constrained ramp instead. A table keeps the
largest value over its cases and side states.

Constraint grids start on the kit's 3 x 3 grid and are judged with an
absolute bound of 5 ps. A probe point runs in the cases and side states that
were largest at one of the four grid points around it, and a gate point runs
in all of them. A constraint grid refines on its gate points as well as on its
probes, in the ways that the next table gives.

=======================================  ==================================================
Event, at any corner                     Refinement
=======================================  ==================================================
a probe misses                           the middles of both intervals that hold it
every probe passes and a gate point      the middle of the one interval that holds it on
misses                                   the axis of larger estimated error, and the point
                                         becomes a steering point of the table
a steering point lies on the gate set    the middle of the wider of its two intervals,
of the new grid                          until no steering point does
=======================================  ==================================================

The estimated error of an axis is the second divided difference of the table
through the three nearest grid values, times a quarter of the interval's width
squared, taken at the corner of the worst miss. A gate point lies at a third of
both its intervals, and halving an interval leaves each of its thirds at a
third of one half, so a gate refinement splits one axis only. Otherwise the
point that steered the grid would be one of the points that judge it.

The round limit comes from a study of edfxtp_1, whose enable setup table
missed at every corner of the full build after three rounds. It was built alone
at tt_025C_1v80_10y and tt_125C_1v80_10y with the earlier rules, by
``lagwear lib --cells sky130_fd_sc_hd__edfxtp_1 --corners "tt_025C_1v80_10y
tt_125C_1v80_10y" --constraints sky130_fd_sc_hd__edfxtp_1 --jobs 6`` on a copy
of 0d839f2 patched to raise the round limit to eight and to write each round's
probe and gate errors. The patch is not part of the repository. The next table
gives the worst probe error of ``DE.CLK.setup_rising`` in each round, and the
worst gate error of its final grid.

================  ================  ============  ============  ============  ============
Table             Corner            kit grid      round 2       round 3       gate
================  ================  ============  ============  ============  ============
rise_constraint   tt_025C_1v80_10y  12.3 ps, 3x3  7.3 ps, 5x5   3.4 ps, 8x8   5.9 ps, 8x8
rise_constraint   tt_125C_1v80_10y  11.5 ps, 3x3  9.2 ps, 5x5   3.8 ps, 8x8   5.7 ps, 8x8
fall_constraint   tt_025C_1v80_10y  16.4 ps, 3x3  9.5 ps, 5x5   4.3 ps, 7x7   3.9 ps, 9x9
fall_constraint   tt_125C_1v80_10y  17.2 ps, 3x3  11.4 ps, 5x5  7.3 ps, 7x7   4.5 ps, 9x9
================  ================  ============  ============  ============  ============

The worst error halves, rather than quarters, with each halving of the
intervals, as across a bend. In the third round the rise table's probes lie
within 3.8 ps, and the fall table misses only at tt_125C_1v80_10y, by 7.3 ps at
slews of 0.3775 and 0.625 ns. The probes of both tables passed after at most
three refinements at these corners, and the gate points of the rise table then
missed by 5.9 and 5.7 ps where both slews are above 1 ns, at 1.33 and 1.33 ns
and at 1.17 and 1.42 ns, which only a gate refinement reaches. A grid that six corners share refines on the misses
of all of them, so the limit keeps two rounds above the three that this study
needed.

A constraint grid refines at most five rounds (``CONSTRAINT_ROUNDS``), probe
and gate refinements together, and holds at most 15 values on an axis
(``CONSTRAINT_AXIS_VALUES``). At that size a cell with every constraint table
full still stays under the 50 KB limit of its Liberty file
(``tests/test_liberty.py``). A refinement that would pass the axis limit is not
made, and the table is then judged as if at its round limit. After the last
round the final probes and the gate set of the final grid judge each corner. A
table that misses at a corner is left out there, and one whose gate set holds
a steering point is left out at every corner. The JSON file of each cell and
corner lists each table's refinements, those on gate points and its steering
points.

``make lib`` builds the constraint tables of the six sequential cells
(``CONSTRAINT_CELLS``) at every corner, and ``make gate-lib`` judges them with
the delay tables. ``make bench`` reports the constraint points of each cell and
corner with their transients and CPU time per point. The CI sample builds the
constraint tables of dfrtp_4 and dlclkp_4 at tt_025C_1v80_fresh only
(``SAMPLE_CONSTRAINT_CORNERS``). With the reset histories of dfrtp_4 a second
corner would not fit the CI budget (``plan:constraints:ci_sample``).

``make constraint-sweep`` simulates one table value per pass rule again, and
dfrtp_4's data hold as well, as a row of plain transients at skews 1 ps apart
around the value, each run from time zero with a 2 ps time step and a fixed
window of 2 ns either side of the related edge. It runs at every corner where
the sample holds constraint tables, and ``make constraint-sweep-lib`` at every
corner of the full build, which ``make signoff`` runs. A value passes when the
rule changes from fail to pass within 0.5 ps of it, or when ``signoff/pending``
names the miss.

==============  =====================================  ==========================================
Rule            Cell and arc                           Table
==============  =====================================  ==========================================
``push_out``    dfrtp_4 ``D.CLK.setup_rising``         rise_constraint at slews 0.01 and 0.01 ns
``push_out``    dfrtp_4 ``D.CLK.hold_rising``          rise_constraint at slews 0.01 and 0.01 ns
``hold_level``  dlclkp_4 ``GATE.CLK.hold_rising``      rise_constraint at slews 0.01 and 0.01 ns
==============  =====================================  ==========================================

Reset history
~~~~~~~~~~~~~

Under reset, stack nodes of both latches of dfrtp_4 float at levels that the
inputs before the reset left, and they are still apart after 10 ns a vector.
The recovery and removal cases therefore enter reset in five side states. They
start from power-up, from Q high, from Q high with D moved during the reset,
from Q low, and from Q low with D raised during the reset. The tables keep the
largest value. With a fast RESET_B edge the recovery takes the last history,
and with a slow one the five histories lie within 0.5 ps. The removal takes the
history from Q high or from Q low, which lie within 0.5 ps of each other. The
values below are at tt_025C_1v80_fresh, in ps.

=====================================  ============  ========  ========  ========  ========  ==========
Case                                   Slews (ns)    Power-up  Q high    D moved   Q low     D raised
=====================================  ============  ========  ========  ========  ========  ==========
``RESET_B.CLK.recovery_rising``        0.01, 0.01     -206.54   -207.51   -199.21   -212.40     -183.10
``RESET_B.CLK.recovery_rising``        1.5, 0.01      -448.24   -451.66   -439.45   -455.56     -415.52
``RESET_B.CLK.recovery_rising``        0.01, 1.5       351.57    352.06    352.06    351.57      351.57
``RESET_B.CLK.removal_rising``         0.01, 0.01      275.88    288.09    265.14    288.58      219.24
``RESET_B.CLK.removal_rising``         1.5, 1.5        899.42    918.95    881.84    918.95      792.97
=====================================  ============  ========  ========  ========  ========  ==========

The first slew is the clock's and the second the reset's.
``tests/test_sample_points.py::test_recovery_holds_after_data_rises_in_reset``
holds the sample's recovery table to a run from the last history, and
``tests/test_constraints.py::test_removal_takes_the_largest_reset_history``
holds the removal to the rise after the first release.

The recovery and removal cases of dfbbn_2 enter reset or set in five side
states, in this order. They start from power-up, from Q at the level of the
start's D (high before reset, low before set), from that level with D moved
during the reset or set, from Q at the other level, and from that other level
with D moved during the reset or set.

====================================  ============  ========  ========  ========  ========  =========
Case                                  Slews (ns)    Power-up  Q as D    D moved   Other Q   Other Q,
                                                                                            D moved
====================================  ============  ========  ========  ========  ========  =========
``RESET_B.CLK_N.recovery_falling``    0.01, 0.01       49.32     42.49     42.49     42.00      58.11
``RESET_B.CLK_N.recovery_falling``    1.5, 1.5       -304.19   -308.10   -308.59   -310.54    -294.92
``RESET_B.CLK_N.removal_falling``     0.01, 0.01      100.10    103.52    103.52    103.52     101.57
``RESET_B.CLK_N.removal_falling``     1.5, 1.5        427.74    430.67    430.18    431.16     432.13
``SET_B.CLK_N.recovery_falling``      0.01, 0.01      -70.31    -74.21    -74.70    -74.21     -72.26
``SET_B.CLK_N.recovery_falling``      1.5, 1.5       -396.48   -404.29   -404.29   -403.80    -398.92
``SET_B.CLK_N.removal_falling``       0.01, 0.01       74.22     78.13     78.62     77.64      77.15
``SET_B.CLK_N.removal_falling``       1.5, 1.5        409.67    417.97    418.46    417.49     415.04
====================================  ============  ========  ========  ========  ========  =========

The reset recovery of dfbbn_2 takes the last history, 8.3 to 10.3 ps above the
others at these points and at slews of 1.5 and 0.01 ns and of 0.01 and 1.5 ns.
At the set pin the last history stays below the largest of the other four at
every point above. A further history that enters reset from Q high by set, or
set from Q low by reset, gave the values of Q as D in every row above, so the
cases leave it out. Both tables come from one run per point and history of
``lagwear.constraints`` with the catalogue as it stands, from a script outside
the repository. The set removal at 1.5 and 1.5 ns is held by
``tests/test_constraints.py::test_set_removal_rises_in_every_later_set_history``.

Distance from the kit's tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

You will find the setup, hold, recovery and removal tables further from the
kit's tt_025C_1v80 tables than the delay tables are. The pass rule does not
cause it. At the kit's own value the extracted dfrtp_4 does not capture D at
all for setup at slews of 1.5 and 1.5 ns, and edfxtp_1's data setup fall
pushes its clock-to-Q out by 66%, so no choice of push-out, reference skew,
output threshold or glitch bound reaches the kit. Varying each of those on
seven entries of dfrtp_4, dlclkp_4 and edfxtp_1 moved a value by 0 to 12 ps,
against differences of 32 to 71 ps from the kit.

The distance is mostly a shift of the capture window. The setup and hold of
one constrained edge, or its recovery and removal, bound a window around the
related edge. On the kit's 3 x 3 grid the window's width lies within a median
of 5 to 12 ps of the kit's for dfrtp_4, dlclkp_4 and dfbbn_2, while its centre
lies a median of 15 ps (dfrtp_4), 29 ps (dlclkp_4) and 41 ps (dfbbn_2) from the
kit's. Along the clock slew the centre moves against the kit's by as much as
the flip-flop's clock-to-output delay does, about 30 ps from 0.01 to 1.5 ns on
dfrtp_4 and edfxtp_1 and 60 to 80 ps on dfbbn_2. The extracted cell reacts to
a slow clock edge at another time than the cell of the kit's tables, and its
delays and its constraints carry the same difference. The kit's schematic
netlist, an RC extraction and the per-device models all kept that trend on
dfrtp_4, and the kit's Liberty files name neither the netlist nor the load of
their constraint runs. edfxtp_1's falling data window is also 36 ps wider than
the kit's, which this study did not explain.

A constraint is the difference of two path delays and often lies near zero,
so a percentage makes the distance look larger than it is. On dfrtp_4 the
constraints lie a median 14.3 ps from the kit, and its clock-to-Q delays at
0.5 fF 15.3 ps, which is 8.3% of the one and 3.7% of the other. Compare
constraint tables with the kit in ps. The figures of this section come from a
study at 0d839f2 on the kit grid at tt_025C_1v80_fresh, whose scripts are not
part of the repository, and the README gives each cell's median from
``make signoff``.

Verilog models
--------------

``lagwear verilog`` writes one Verilog model of each cell at each corner from
that corner's one-cell library, and ``make lib`` and ``make sample`` run it
after the merge. A corner names its age, so a model of ``tt_125C_1v80_10y``
holds the delays of that corner's aged netlist. The module keeps the kit's
module name and port order, which Lagwear reads from the kit's blackbox
Verilog. The function comes from the catalogue's ``ff``, ``latch`` or clock
gate pins, or from the output's ``function`` in a combinational cell, so every
corner's model has the same function and differs only in its specify block.

Every value of the specify block is the Liberty table value at one stated
point, interpolated bilinearly as OpenSTA does. The catalogue gives the point
once for each cell, as ``[specify]`` with ``slew_ns`` and ``load_pf``, and the
model's header repeats it. The point lies on the kit's delay grid, at the
third input slew (0.0531 ns) and the fourth load of the cell's output, except
for dfbbn_2, whose Q_N grid differs from that of Q and so takes an
interpolated value. Times are whole ps under ``timescale 1ps/1ps``, rounded
to the nearest ps and kept inside the range of the table's values.

=================================  ===================================================  =============================
Liberty arc                        Specify entry                                        Value
=================================  ===================================================  =============================
combinational                      ``(A +=> Y)``, ``-=>`` or ``=>`` by its sense        ``cell_rise``, ``cell_fall``
combinational with ``when``        ``if (!B) (A +=> X)``                                ``cell_rise``, ``cell_fall``
``rising_edge``, ``falling_edge``  ``(posedge CLK => (Q +: D))``, ``-:`` for Q_N        ``cell_rise``, ``cell_fall``
``clear``, ``preset``              ``(negedge RESET_B => (Q +: 1'b0))``                 the one table of the arc
setup with hold                    ``$setuphold(posedge CLK, posedge D, setup, hold)``  both slews at the stated slew
recovery with removal              ``$recrem(posedge RESET_B, posedge CLK, rec, rem)``  both slews at the stated slew
=================================  ===================================================  =============================

A ``rise_constraint`` gives the check on the constrained pin's rising edge and
a ``fall_constraint`` the one on its falling edge. Where a setup has no hold, or
a recovery no removal, the model writes ``$setup``, ``$hold``, ``$recovery`` or
``$removal`` alone. A table that the corner's library does not hold writes no
check, and the header lists it. Timing checks carry no notifier, since Yosys
0.69 refuses a timing check with one as a syntax error.

No cell of the catalogue has a three-state or bidirectional pin, so no model
has an enable path. Such a pin would also need its capacitance measured with
its driver off.

signoff reads the models through ``[library] verilog``. Its logic check holds
their function to the transistors at every corner, and its liberty check holds
every specify value inside its tables' range. signoff takes one model a cell
for all corners, so both configurations give it the fresh 25 C models, and the
playback below covers the specify values of the other corners.

Specify playback
----------------

``make playback`` runs the CI sample's models at the four CI corners, and
``make playback-lib`` those of the full build. For each corner, Icarus Verilog
(``iverilog -gspecify``) runs every model, and ngspice runs the same cells'
netlists from ``build/CORNER`` in one process with one model load. Both get the
same input edges. Every delay arc case and each of its side states becomes one
instance, which applies the case's vectors one after another and its measured
edge last, each input moving with the ramp of the stated slew, and loads the
arc's output with the stated load. The testbench changes each input at the
time when the ngspice ramp crosses its input threshold.

An output edge passes when the model's edge lies within 5% of the ngspice
delay, or 2 ps, whichever is larger. The ngspice edge is the threshold
crossing between the two rail bands, 10% of VDD from each rail. Each
instance must also end with the case's output edge after its measured input
edge. Before every vector, and at the end, each output's level is sampled, and
it must lie within 10% of the rail that the model holds. A level that the
model holds as x, as a flip-flop without reset has before its first clock, is
not judged, and neither is an output edge whose input edge came while the
model held x.

Where a case has several side states, the table holds the slowest, and so does
the model's one path. The slowest side's measured edge is held to the bound
both ways, and each faster side's only in that the model's edge must not come
early by more than the bound. The report marks such edges as a faster side, so
that you can see how much a state-independent path overstates them. On the full
build, dfbbn_2's ``Q.SET_B.preset`` with CLK_N low is about 6.5% faster than
with CLK_N high (``make playback-lib`` at 8ef1988). The report goes to ``build/sample/checks/playback.txt`` and lists
every edge, and the worst error of each cell and corner.

The playback is an accuracy gate, so a miss fails CI and never stands on the
pending list. Icarus Verilog 13 parses timing checks and does not simulate
them, so no simulator on the machine plays the checks back. Their values are
held to the Liberty tables by ``tests/test_verilog.py``, and their simulation
stands on the pending list as ``lagwear-check:timing_checks:simulation``.

Counter and timed paths
-----------------------

``designs/counter/counter.v`` is a 4-bit counter with an asynchronous
active-low reset ``rst_n`` and a count enable. ``make timed-paths`` maps it
onto each CI corner's sample library, and ``make timed-paths-lib`` onto each
corner of the full build. Yosys runs ``lagwear/synth/counter.ys.j2`` on the
corner's merged library alone. ``clockgate -liberty`` turns the enable into
one dlclkp_4, ``dfflibmap -liberty`` maps the four flip-flops onto dfrtp_4, and
``abc -liberty`` maps the increment onto inv_1, nand2_1 and xor2_1. ABC runs
its area mapper ``map`` instead of its default script, since the default
``&nf`` crashes on a library that has no buffer cell. The mapping fails on a
cell outside the library, or on any count of clock gates but one and of
flip-flops but four.

===========================================  ===========================================
File in ``build/counter/CORNER``             Contents
===========================================  ===========================================
``counter.v``, ``counter.json``              the mapped netlist
``stat.json``                                the mapped cells by type
``counter.sp``                               the transistor-level counter
``counter.sdf``                              OpenSTA's SDF, read back after it is written
``setup_path.json``, ``hold_path.json``      the named paths
``sta.log``, ``yosys.log``                   tool output
===========================================  ===========================================

Lagwear writes the transistor-level counter itself, with each instance's ports
in the order of its cell's ``.subckt`` line and the supplies connected, and the
ngspice deck includes the very netlists of ``build/CORNER`` that the tables came
from. Yosys ``write_spice`` cannot serve, since it writes Liberty port order
and no supplies.

OpenSTA runs ``lagwear/sta/counter.tcl``. It reads the corner's merged library
and the mapped netlist, creates the clock with a 2.5 ns period, propagates it
through the clock gate, gives every input the slew of 0.0531 ns that the ngspice
ramps have and every count output a load of 5 fF, releases the reset 1 ns after
a clock edge as the ngspice run does, and sets
``sta_preset_clear_arcs_enabled``, without which OpenSTA writes every reset
arc into the SDF as zero. It reports the worst setup and hold checks where the
library holds them, writes the SDF and reads it back. Any OpenSTA warning or
error fails the step.

The gate times two named paths, not OpenSTA's worst, because the worst
reported path of a counter need not switch in any count sequence. The count
transition comes first. Clock edge 7 takes the count from 0110 to 0111, so
bit 0's Q rises, bit 3's D rises through the carry chain (the setup path), and
bit 0's own D falls (the hold path). OpenSTA reports each path edge by edge
(``-rise_through`` bit 0's Q, ``-rise_to`` or ``-fall_to`` the D pin) in a
report that needs no check, so the arrival exists at every corner. ngspice runs
the transistor-level counter from reset through seven clock edges at the same
period, slews and loads, checks that the count stood at 0110, and measures each
arrival from the clock port's threshold crossing at edge 7 to the D pin's.
OpenSTA's arrival must lie within 10% of ngspice's at every corner for both
paths. This is an accuracy gate, so a miss fails CI and never stands on the
pending list. The report goes to ``build/sample/checks/timed_paths.txt``.

Datasheets
----------

``lagwear datasheet`` writes ``CELL.md`` for each cell, with its PNG figures in
``CELL/`` beside it, into ``datasheet/`` of the tables folder or into the
folder that ``--out`` names, from the table files of a build. Read
it before you choose an aged view. ``make datasheet`` writes the full build's
datasheets and ``make datasheet-sample`` those of the CI sample, and
``doc/datasheet/`` holds the datasheet of dfrtp_4 from the CI sample, which
``make samples`` refreshes and signoff's ``[[rebuilt]]`` check holds to a
fresh sample build.

=============================  ==================================================================
Section                        Content
=============================  ==================================================================
header                         the cell, its function, the corners and ages of the build, the
                               command, and the last commit that changed the sources
Pins                           direction, related clock and capacitance at each corner
Arcs                           timing type, sense and ``when`` of each arc, and the point of the
                               Verilog specify values
Delay degradation              aged minus fresh in ps for each delay table, at each temperature
                               and age of the build, and in percent of the aged delay
Transition degradation         aged minus fresh in ps for each transition table
Constraint degradation         aged minus fresh in ps for each setup, hold, recovery and removal
                               table, where the build holds it fresh and aged
Degradation versus time        direct runs of three grid points of each delay table
=============================  ==================================================================

Each map is drawn on the table's own grid, with every grid point marked and its
value printed where the cell of the map is wide enough. All maps of one figure
share one signed colour scale from minus to plus the largest magnitude, white
at zero, with zero marked on the scale and as a line where the values cross it,
so that a point that speeds up with age shows blue. The percent view is blank
where the aged delay is not above zero. A table that the build left out is not
drawn, and the datasheet gives the reason of the pending row that names it,
in the scope that ``--scope`` gives (``sample`` for the CI sample). A table that
the build did not make at a corner, such as the sample's constraint tables at
its aged corners, is named as not built there.

The curves take the smallest, a middle and the largest slew and load of each
delay table's grid and run them directly at 1 day, 1 week, 1 month, 3 months,
1 year, 3 years and 10 years, at 25 C and 125 C, through the same decks and
cache as the tables. At every age that the build holds, each curve point must
equal its table entry within 0.1 ps, or the command stops. The cost of the
curves goes into ``make bench``.

With ``--study-temperature 130`` (``make datasheet``) the command also runs the
delay and transition tables at tt_130C_1v80_fresh and tt_130C_1v80_10y on the
fresh grids, with no refinement, no constraint tables and no Liberty file,
writes them under ``study/`` of the tables folder, and shows them beside
125 C. 130 C lies above
the 125 C of the ageing data, so every file, caption and table line that holds
a 130 C figure says "extrapolated above 125 C".
``python -m lagwear.checks.extrapolation FOLDER ...`` reads every text output
under the folders and fails where one names a temperature above 125 C without
that flag, or where it cannot read one. It judges a figure by the datasheet
line that shows it. The Liberty writer refuses a corner above 125 C without
the flag.

Flat-derate study
-----------------

``make study`` runs ``lagwear study`` on the full build and writes
``doc/study.md`` with its histograms in ``doc/study/``. It asks whether one flat
ageing derate per cell is enough. For each cell it pairs every delay table
point of a fresh corner with the same point of an aged one, at 25 C and 125 C
after 1 and 10 years, and at 130 C after 10 years (flagged as extrapolated).
A derate d is scored at every point as d x fresh - aged in ps. The report gives
the minimax derate, which has the least worst error, with that error in ps and
in percent of the aged delay, and the safe derate, the least that leaves no
point short, with its largest overestimate. A point whose fresh delay is at or
below zero while its aged delay is above zero is named as one that no
multiplicative derate covers. The fit is repeated on the points whose fresh
delay reaches 5 ps and 20 ps, to show whether a cell's answer depends on the
floor.

The study also runs the three study profiles of ``ageing/profile_*.toml`` at 10
years, 25 C and 125 C, on the fresh grids and with no Liberty file, and gives
each profile's derate and its difference from the stated profile. A profile
sets ``stress.default`` for the inputs and ``stress.internal`` for internal
nets.

=====================  ==================  ===================
Profile                pMOS fraction       nMOS fraction
=====================  ==================  ===================
``pmos_only``          1 on every gate     0
``nmos_only``          0                   1 on every gate
``inputs_nmos_only``   0 on inputs, 1 on   1 on every gate
                       internal nets
=====================  ==================  ===================

The report ends with the counter's named paths at 125 C after 10 years, timed
on one netlist that Yosys maps on the fresh 125 C library, since it maps the
fresh and the aged libraries onto different cells. OpenSTA times the netlist
with the aged library, with the fresh library alone, and with the fresh
library and each instance's cell delays scaled by its cell's minimax and safe
derates (``set_timing_derate``). ngspice runs the aged transistor netlist of
the same netlist, and each arrival is given with its error against ngspice.

Runs on a Dask cluster
----------------------

With ``lagwear lib --scheduler ADDRESS`` the decks run on the workers of your
Dask cluster instead of local threads. Lagwear connects to the scheduler as a
client through joblib's Dask backend. It renders each deck, hands the text to a
worker, and gets back the printed values and the CPU time, so the cache, the
tables and the libraries stay on the client. The worker writes the deck and its
ngspice output to the deck's run folder under ``build/runs``, so the build
folder must lie on a file system that the workers share, at the same path, and
each worker needs ngspice, sky130A at the same ``PDK_ROOT`` and the same
``lagwear`` package. Decks are split among the cluster's worker threads as they
are among local cores, and the tables come out the same as from a local build
(``tests/test_cluster.py``).

Pending list
------------

``signoff/pending`` lists everything that is not built or not met yet, one row
a line, as a key followed by its reason.

========================================================  =============================================================
Key                                                       Meaning
========================================================  =============================================================
``lagwear:liberty:CELL/CORNER/present``                   a cell left out of the whole-library sign-off
``lagwear-check:CHECK:CELL/CORNER/ARC/TABLE``             a table missed by ``aged_no_faster`` or ``temperature_order``
``lagwear-check:left_out:BUILD:CELL/CORNER/ARC/PART``     a table that the sample or lib build left out, with its error
``lagwear-check:constraint_sweep:CELL/CORNER/ARC/TABLE``  a constraint value outside its sweep window
``plan:PART:ITEM``                                        a part of the design that is not built yet
========================================================  =============================================================

``make check`` fails on a missed table that the list does not name, and on a
row whose table no longer misses. ``make gate`` does the same for left-out
tables. ``lagwear pending`` fails on any row that
names an accuracy gate (signoff's reference and arcs checks, the kit median
goal, unseen points, timed paths or the specify playback), because those are
never excused.

Signoff verdict
---------------

``signoff`` prints its verdict on its last line. Only ``SIGNOFF PASS`` is
signed off. ``SIGNOFF OPEN`` means that everything that failed stands in
``signoff/pending``, and the libraries are not signed off. ``make signoff`` builds every cell and runs ``signoff run
signoff/lagwear.toml`` over the whole library.
