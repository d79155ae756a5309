# Lagwear build

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
LAGWEAR := $(PYTHON) -m lagwear.cli
SPEC := ageing/bti_worst_case.toml

# Give SCHEDULER a Dask scheduler address to run the decks on its workers
SCHEDULER ?=
CLUSTER := $(if $(SCHEDULER),--scheduler $(SCHEDULER))

CELLS := sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__dlclkp_4 \
         sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfbbn_2 \
         sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__xor2_1
CORNERS := tt_025C_1v80_fresh tt_025C_1v80_1y tt_025C_1v80_10y \
           tt_125C_1v80_fresh tt_125C_1v80_1y tt_125C_1v80_10y

# The CI sample keeps the flip-flop with reset, the clock gate and the gates that
# the counter maps onto at the four CI corners. It builds the constraint tables at
# the fresh 25 C corner only, since with the reset histories of dfrtp_4 a second
# corner would not fit the CI budget.
SAMPLE_CELLS := sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlclkp_4 \
                sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__xor2_1
SAMPLE_CORNERS := tt_025C_1v80_fresh tt_025C_1v80_10y tt_125C_1v80_fresh tt_125C_1v80_10y
SAMPLE_CONSTRAINT_CELLS := sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlclkp_4
SAMPLE_CONSTRAINT_CORNERS := tt_025C_1v80_fresh

# Cell whose datasheet from the CI sample is committed
DATASHEET_SAMPLE := sky130_fd_sc_hd__dfrtp_4

# Cells whose setup, hold, recovery and removal tables the full build makes
CONSTRAINT_CELLS := sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__dlclkp_4 \
                    sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfbbn_2

.PHONY: all venv extract lib sample samples bench gate gate-lib check-lib constraint-sweep constraint-sweep-lib \
        playback playback-lib timed-paths timed-paths-lib datasheet datasheet-sample study sweep numerics check test \
        signoff signoff-sample ci clean

all: lib

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test,cluster]'
	touch $@

# Extract each kit layout with capacitance
extract: venv
	@for cell in $(sort $(CELLS) $(SAMPLE_CELLS)); do \
	    test -f build/extracted/$$cell.spice || signoff extract signoff/lagwear.toml $$cell || exit 1; \
	done

# Characterise, merge per corner and write the Verilog models
lib: extract
	$(LAGWEAR) lib --cells "$(CELLS)" --corners "$(CORNERS)" --spec $(SPEC) \
	    --constraints "$(CONSTRAINT_CELLS)" $(CLUSTER)
	@for corner in $(CORNERS); do \
	    $(LAGWEAR) merge build/liberty/$$corner.lib build/liberty/$$corner/*.lib || exit 1; \
	done
	$(LAGWEAR) verilog --cells "$(CELLS)" --corners "$(CORNERS)"

# Keep the sample's tables and Liberty files in build/sample, apart from the full build's
sample: extract
	$(LAGWEAR) lib --cells "$(SAMPLE_CELLS)" --corners "$(SAMPLE_CORNERS)" --spec $(SPEC) --out build/sample \
	    --constraints "$(SAMPLE_CONSTRAINT_CELLS)" --constraint-corners "$(SAMPLE_CONSTRAINT_CORNERS)"
	@for corner in $(SAMPLE_CORNERS); do \
	    $(LAGWEAR) merge build/sample/$$corner.lib $(foreach cell,$(SAMPLE_CELLS),build/sample/liberty/$$corner/$(cell).lib) || exit 1; \
	done
	$(LAGWEAR) verilog --cells "$(SAMPLE_CELLS)" --corners "$(SAMPLE_CORNERS)" --out build/sample

# Time every cell and corner from an empty cache. The build's own cache is emptied
# and filled again, so that a later make signoff runs no point twice.
bench: extract
	rm -rf build/bench build/cache
	$(LAGWEAR) lib --cells "$(CELLS)" --corners "$(CORNERS)" --spec $(SPEC) \
	    --constraints "$(CONSTRAINT_CELLS)" --bench build/bench/bench.txt $(CLUSTER)
	@for corner in $(CORNERS); do \
	    $(LAGWEAR) merge build/liberty/$$corner.lib build/liberty/$$corner/*.lib || exit 1; \
	done
	$(LAGWEAR) verilog --cells "$(CELLS)" --corners "$(CORNERS)"
	$(PYTHON) -m lagwear.checks.playback --cells "$(CELLS)" --corners "$(CORNERS)" --bench build/bench/bench.txt
	$(PYTHON) -m lagwear.checks.timed_paths --corners "$(CORNERS)" --libraries build/liberty \
	    --bench build/bench/bench.txt
	$(LAGWEAR) datasheet --cells "$(CELLS)" --corners "$(CORNERS)" --study-temperature 130 \
	    --bench build/bench/bench.txt
	$(LAGWEAR) study --cells "$(CELLS)" --corners "$(CORNERS)" --report build/bench/study.md \
	    --figures build/bench/study --bench build/bench/bench.txt

# Unseen-point accuracy gate on the sample and on the full build. A table that the
# build left out passes only while the pending list names it.
gate: venv
	$(PYTHON) -m lagwear.checks.unseen --cells "$(SAMPLE_CELLS)" --corners "$(SAMPLE_CORNERS)" --build build/sample \
	    --pending signoff/pending --scope sample

gate-lib: venv
	$(PYTHON) -m lagwear.checks.unseen --cells "$(CELLS)" --corners "$(CORNERS)" --out build/checks/lib \
	    --pending signoff/pending --scope lib

# Ageing order of every cell at every corner of the full build
check-lib: venv
	$(LAGWEAR) check --cells "$(CELLS)" --corners "$(CORNERS)" --pending signoff/pending

# Second simulation of one constraint value per pass rule, on the sample and on the full build
constraint-sweep: venv
	$(PYTHON) -m lagwear.checks.constraint_sweep --results build/sample --corners "$(SAMPLE_CONSTRAINT_CORNERS)" \
	    --pending signoff/pending

constraint-sweep-lib: venv
	$(PYTHON) -m lagwear.checks.constraint_sweep --corners "$(CORNERS)" --pending signoff/pending

# Play back the Verilog models' path delays in Icarus Verilog against ngspice
playback: venv
	$(PYTHON) -m lagwear.checks.playback --cells "$(SAMPLE_CELLS)" --corners "$(SAMPLE_CORNERS)" --out build/sample

playback-lib: venv
	$(PYTHON) -m lagwear.checks.playback --cells "$(CELLS)" --corners "$(CORNERS)"

# Map the counter, write its SDF and hold OpenSTA's named paths to ngspice
timed-paths: venv
	$(PYTHON) -m lagwear.checks.timed_paths --corners "$(SAMPLE_CORNERS)" --out build/sample

timed-paths-lib: venv
	$(PYTHON) -m lagwear.checks.timed_paths --corners "$(CORNERS)" --libraries build/liberty

# Datasheets with degradation maps and curves, the full build's with the 130 C study pair
datasheet: venv
	$(LAGWEAR) datasheet --cells "$(CELLS)" --corners "$(CORNERS)" --study-temperature 130
	$(PYTHON) -m lagwear.checks.extrapolation build/datasheet build/study build/tables build/liberty

datasheet-sample: venv
	$(LAGWEAR) datasheet --cells "$(SAMPLE_CELLS)" --corners "$(SAMPLE_CORNERS)" --tables build/sample \
	    --scope sample
	$(PYTHON) -m lagwear.checks.extrapolation build/sample/datasheet build/sample/tables build/sample/liberty

# Flat-derate study of the full build, with the study profiles, into doc/study.md
study: venv
	$(LAGWEAR) study --cells "$(CELLS)" --corners "$(CORNERS)"
	$(PYTHON) -m lagwear.checks.extrapolation doc/study.md doc/study build/study

# Refresh the committed samples from a sample build
samples: sample
	$(MAKE) --no-print-directory datasheet-sample
	@for corner in $(SAMPLE_CORNERS); do \
	    cp build/sample/$$corner.lib lib/sample/$$corner.lib; \
	    mkdir -p lib/sample/verilog/$$corner; \
	    cp build/sample/verilog/$$corner/*.v lib/sample/verilog/$$corner/; \
	done
	rm -rf doc/datasheet
	mkdir -p doc/datasheet
	cp build/sample/datasheet/$(DATASHEET_SAMPLE).md doc/datasheet/
	cp -r build/sample/datasheet/$(DATASHEET_SAMPLE) doc/datasheet/

sweep: venv
	$(LAGWEAR) sweep --spec $(SPEC) --out build/checks

# Numerical error of constraint values against a reference run, written to the committed report
numerics: extract
	$(PYTHON) -m lagwear.checks.constraint_numerics --out doc/constraint_numerics.md

check: venv
	$(LAGWEAR) check --cells "$(SAMPLE_CELLS)" --corners "$(SAMPLE_CORNERS)" --build build/sample --pending signoff/pending
	$(PYTHON) -m lagwear.checks.library_names --out build/sample/checks \
	    build/sample/*.lib $(foreach corner,$(SAMPLE_CORNERS),build/sample/liberty/$(corner)/*.lib)
	$(PYTHON) -m lagwear.checks.capacitance --results build/sample

test: venv
	$(VENV)/bin/pytest -q

signoff: lib
	$(MAKE) --no-print-directory datasheet
	$(MAKE) --no-print-directory gate-lib
	$(MAKE) --no-print-directory check-lib
	$(MAKE) --no-print-directory constraint-sweep-lib
	$(MAKE) --no-print-directory playback-lib
	$(MAKE) --no-print-directory timed-paths-lib
	signoff run signoff/lagwear.toml

signoff-sample:
	signoff run signoff/sample.toml

# The README's test command, stage by stage
ci: venv
	tools/timed pending $(LAGWEAR) pending signoff/pending
	tools/timed sample $(MAKE) --no-print-directory sample
	tools/timed gate $(MAKE) --no-print-directory gate
	tools/timed constraint-sweep $(MAKE) --no-print-directory constraint-sweep
	tools/timed playback $(MAKE) --no-print-directory playback
	tools/timed timed-paths $(MAKE) --no-print-directory timed-paths
	tools/timed datasheet $(MAKE) --no-print-directory datasheet-sample
	tools/timed sweep $(MAKE) --no-print-directory sweep
	tools/timed check $(MAKE) --no-print-directory check
	tools/timed signoff signoff run signoff/sample.toml
	tools/timed pytest $(VENV)/bin/pytest -q
	@echo "== pending list"
	@cat signoff/pending

clean:
	rm -rf build/liberty build/sample build/tables build/runs build/checks
