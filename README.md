# Lagwear

Lagwear writes fresh and BTI-aged timing views of sky130_fd_sc_hd sequential cells from its own ngspice runs. It ages each transistor of the kit's capacitance-extracted cell layout by a threshold shift, simulates every arc in ngspice, and writes one Liberty library per corner. The corners are process tt at 1.8 V, at 25 C and 125 C, fresh, after 1 year and after 10 years. The aged libraries carry the stress that the ageing specification states, full stress on both device types by default. They are the specification's stress case, not a worst case or a bound.

## Commands

On a fresh machine you need two commands.

| Purpose | Command |
|---|---|
| Build the libraries (every cell, six corners) | `make lib` |
| Run the tests (CI sample, signoff, own checks, pytest) | `make ci` |

`make lib` creates a Python environment in `build/venv`, extracts each cell with `signoff extract`, characterises its delay, transition and capacitance tables and the setup, hold, recovery and removal tables of the six sequential cells, and writes `build/liberty/CORNER/CELL.lib`, the merged `build/liberty/CORNER.lib` and a Verilog model with a specify block per cell and corner, `build/verilog/CORNER/CELL.v`. The constraint tables take most of the time (see Build cost). `make ci` builds the CI sample afresh (dfrtp_4, dlclkp_4 and the counter's gates inv_1, nand2_1 and xor2_1 at the four CI corners, the constraint tables at tt_025C_1v80_fresh), writes their Verilog models, runs the unseen-point accuracy gate, the constraint skew sweep, the specify playback against ngspice, the counter's timed-path gate (Yosys mapping, OpenSTA SDF and named paths against ngspice), the sample's datasheets with their degradation curves and the extrapolation flag check, the Id-Vg shift sweep, the own checks (ageing order, library names, a second simulation of one pin capacitance), `signoff run signoff/sample.toml` and pytest, and prints `signoff/pending`. CI runs `.ci/run`, which installs what it needs first and then runs `make ci`.

## Tools you need

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| sky130A in `$PDK_ROOT` | device models (`libs.tech/combined`), the kit's Liberty header and grids, LEF areas, cell layouts |
| `signoff` | extraction of the cell layouts, and the project's sign-off |
| Icarus Verilog 13 (`iverilog`, `vvp`) | plays back the models' path delays |
| Verilator 5.046 | a test that shows it ignores the models' timing checks, as Icarus Verilog does |
| Yosys 0.69 | maps the counter, and tests that read every model with `read_verilog -specify` |
| OpenSTA 3.1 (`sta`) | the counter's SDF and named-path arrivals |
| Python 3.11 | the `lagwear` package and its tests |

`signoff` is the project's sign-off. It reads every library in OpenSTA and Yosys, compares the fresh 25 C tables with the kit and simulates the tables again. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Build cost

`make bench` builds every cell at every corner from an empty cache and writes `build/bench/bench.txt` with the transients, model loads and CPU time of each cell and corner, followed by the cost of the playback, the timed paths, the datasheet curves with the 130 C pair, and the study. No run of `make bench` on the current grids has finished yet, so this guide gives no totals, and `plan:build:cost` in `signoff/pending` holds what has been measured. In the stopped run of 6e98495 that the row describes, the constraint tables took 90% of the CPU time.

## Runs on a Dask cluster

`lagwear lib --scheduler ADDRESS`, or `make lib SCHEDULER=ADDRESS`, runs the decks on the workers of a Dask cluster that you already run, for example one that dask-jobqueue starts on SLURM, LSF or PBS. Lagwear connects to its scheduler as a client through joblib's Dask backend and serves nothing itself. The client keeps the cache and writes every table and library. A worker takes a rendered deck, runs ngspice in the deck's run folder and returns the measured values. `make venv` installs the `cluster` extra (`distributed`). Each worker needs the following.

| Need | Reason |
|---|---|
| ngspice 45 on its PATH | it runs the deck |
| sky130A at the same `PDK_ROOT` | the deck names the model library by its full path |
| the build folder on a shared file system, at the same path | the deck includes the cell netlist by path, and the worker writes the run folder there |
| the `lagwear` package of the same version | the worker runs Lagwear's deck function |
| one thread a core | each ngspice run uses one thread |

Without `--scheduler` the decks run on local threads, one a usable core. A scheduler that does not answer within 20 s stops the command with one line and exit status 2, before anything is written.

## Other targets

| Target | What it does |
|---|---|
| `make sample` | characterises the CI sample at the four CI corners, with constraint tables at tt_025C_1v80_fresh, into `build/sample` |
| `make samples` | copies the sample libraries and Verilog models to `lib/sample/` |
| `make gate` | compares the sample's tables with direct runs at points off every grid |
| `make gate-lib` | the same on the full build, constraint tables included |
| `make check-lib` | runs the ageing order checks on the full build |
| `make constraint-sweep` | checks one constraint value per pass rule, and dfrtp_4's data hold, by a sweep of plain transients on the sample |
| `make constraint-sweep-lib` | the same on the full build |
| `make playback` | plays back the sample's Verilog models in Icarus Verilog against ngspice at the four CI corners |
| `make playback-lib` | the same on the full build |
| `make timed-paths` | maps the counter onto each CI corner's sample library, writes its SDF with OpenSTA and holds two named paths to ngspice |
| `make timed-paths-lib` | the same on the full build |
| `make bench` | builds everything from an empty cache and reports transients, model loads and CPU time per cell and corner, and the ngspice cost of the playback and the counter per corner |
| `make datasheet` | writes each cell's datasheet with degradation maps and curves, and the 130 C study pair, into `build/datasheet` |
| `make datasheet-sample` | writes the CI sample's datasheets into `build/sample/datasheet` |
| `make study` | runs the flat-derate study with the study profiles on the full build and writes `doc/study.md` |
| `make sweep` | runs the Id-Vg check of the shift mechanism |
| `make numerics` | compares constraint values at the production settings with a reference run at a 1 ps step bound, over the points listed in `lagwear/checks/constraint_numerics.toml`, and writes `doc/constraint_numerics.md` |
| `make check` | runs the ageing order, library name and capacitance checks on the sample |
| `make signoff` | builds everything, writes the datasheets, runs the gate, the ageing order checks, the constraint sweep, the playback and the timed paths on it and then `signoff run signoff/lagwear.toml` |
| `make test` | runs pytest |

Results are cached per table point under `build/cache` by joblib, so a second build runs only what changed. `doc/guide.rst` is the user guide, `doc/ageing.rst` describes the ageing model, and `doc/design_review.rst` lists the design review findings with what covers each.
