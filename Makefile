# bistable-setup-surrogate: set-up, characterisation and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
BISTABLE := $(BIN)/bistable
CACHE ?= build/cache.sqlite
# the interpreter with KLayout's module, for the layout reader
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
WORKERS ?=
WORKER_FLAG := $(if $(WORKERS),--workers $(WORKERS),)

CORNERS := tt_025C_1v80 tt_025C_1v40
CORNER_FLAGS := $(foreach corner,$(CORNERS),--corner $(corner))
CELLS := bistable__dff_1 bistable__dff_2 bistable__dffr_1 bistable__dffr_2 bistable__sdff_1 bistable__sdff_2 bistable__edff_1 bistable__edff_2
REFERENCE_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1

# the CI sample is listed in cells/sample.toml
SAMPLE = $(shell $(BIN)/python -m bistable.plan $(1))

.PHONY: setup library test unit sample reference extract built signoff pending narrow narrow-check stress-narrow-check results clean

# each step of the CI log starts with its name and the UTC time
STEP = @echo "== $@ started $$(date -u +%H:%M:%S)"

setup: $(BIN)/.installed

$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	touch $@

# The product library: every cell at both corners on the full grids. A constraint table
# is written only once bistable offgrid has searched it between grid points, and a cell
# or table left out must stand on signoff/pending.
library: setup
	$(STEP)
	for cell in $(CELLS); do \
	  $(BISTABLE) characterise --plan product --cell $$cell $(CORNER_FLAGS) --cache $(CACHE) $(WORKER_FLAG) || exit 1; \
	done
	for corner in $(CORNERS); do \
	  $(BISTABLE) liberty --plan product --staging --leave-out $(foreach cell,$(CELLS),--cell $(cell)) \
	    --corner $$corner || exit 1; \
	done
	# a cell's old direct searches go first, so a search that does not finish gates nothing
	for cell in $(CELLS); do \
	  rm -f build/results/product/$$cell.offgrid.json; \
	  $(BISTABLE) offgrid --plan product --keep-going --cell $$cell $(CORNER_FLAGS) $(WORKER_FLAG) --quiet \
	    || echo "bistable offgrid of $$cell did not finish; its tables stay out"; \
	done
	for corner in $(CORNERS); do \
	  $(BISTABLE) liberty --plan product --leave-out --pending signoff/pending $(foreach cell,$(CELLS),--cell $(cell)) \
	    --corner $$corner || exit 1; \
	done
	$(BISTABLE) report --plan product $(foreach cell,$(CELLS),--cell $(cell)) $(CORNER_FLAGS) > build/product.txt
	# the gate, OpenSTA and Yosys on the product library; make test runs the sample's and the reference's own
	BISTABLE_PLAN=product $(BIN)/python -m pytest -q tests/built/test_gated.py tests/built/test_built_sta.py \
	  -k "not sample_cells and not reference_library"
	signoff run signoff/library.toml
	# the stress rule against the layout where CI leaves it out: the scan cell's setup and hold,
	# the enable cell's layout, which the rule was not derived from, and every cell at the reduced supply
	$(MAKE) extract
	$(BISTABLE) stress check --cell sky130_fd_sc_hd__sdfxtp_1 --cell sky130_fd_sc_hd__edfxtp_1 --cache $(CACHE) \
	  $(WORKER_FLAG) --output build/stress_check_scan.txt --pending signoff/pending
	# edfxtp_1 is left out at 1.40 V, where its priming fails (signoff/pending)
	$(BISTABLE) stress check --corner tt_025C_1v40 --cell sky130_fd_sc_hd__dfxtp_1 --cell sky130_fd_sc_hd__dfrtp_1 \
	  --cell sky130_fd_sc_hd__sdfxtp_1 --cache $(CACHE) $(WORKER_FLAG) --output build/stress_check_1v40.txt \
	  --pending signoff/pending

test: setup
	$(MAKE) unit
	$(MAKE) sample
	$(MAKE) reference
	$(MAKE) built
	$(MAKE) signoff
	$(MAKE) pending
	@echo "== test ended $$(date -u +%H:%M:%S)"

unit: setup
	$(STEP)
	$(BIN)/python -m pytest -q tests --ignore=tests/built

# CI sample: the cells and tables of cells/sample.toml at both corners; the constraint
# tables it holds are searched between grid points before the library is written
sample: setup
	$(STEP)
	for cell in $(call SAMPLE,cells); do \
	  $(BISTABLE) characterise --plan sample --cell $$cell $(CORNER_FLAGS) --cache $(CACHE) $(WORKER_FLAG) || exit 1; \
	done
	for corner in $(CORNERS); do \
	  $(BISTABLE) liberty --plan sample --staging $(foreach cell,$(call SAMPLE,cells),--cell $(cell)) \
	    --corner $$corner || exit 1; \
	done
	for cell in $(call SAMPLE,constrained); do \
	  $(BISTABLE) offgrid --plan sample --cell $$cell $(CORNER_FLAGS) $(WORKER_FLAG) --quiet || exit 1; \
	done
	for corner in $(CORNERS); do \
	  $(BISTABLE) liberty --plan sample $(foreach cell,$(call SAMPLE,cells),--cell $(cell)) --corner $$corner || exit 1; \
	done
	$(BISTABLE) report --plan sample $(foreach cell,$(call SAMPLE,cells),--cell $(cell)) $(CORNER_FLAGS)

# the kit counterparts' extracted netlists, with sa and sb from the kit's layout
extract: setup
	signoff extract signoff/reference.toml
	$(BISTABLE) stress annotate

# kit counterparts on their extracted layout, at the nominal corner; constraints
# on the kit's own three slews
reference: setup extract
	$(STEP)
	for cell in $(REFERENCE_CELLS); do \
	  $(BISTABLE) characterise --cell $$cell --corner tt_025C_1v80 --kit-points \
	    --cache $(CACHE) $(WORKER_FLAG) || exit 1; \
	done
	$(BISTABLE) liberty $(foreach cell,$(REFERENCE_CELLS),--cell $(cell)) --corner tt_025C_1v80
	$(BISTABLE) report $(foreach cell,$(REFERENCE_CELLS),--cell $(cell)) --corner tt_025C_1v80
	# the stress rule of our own netlists, against the layout on these cells; the scan cell's setup
	# and hold take 6.6 minutes on two cores, so CI checks its clock-to-Q and make library the rest
	$(BISTABLE) stress check --cell sky130_fd_sc_hd__dfxtp_1 --cell sky130_fd_sc_hd__dfrtp_1 --cache $(CACHE) \
	  $(WORKER_FLAG) --output build/stress_check.txt
	$(BISTABLE) stress check --cell sky130_fd_sc_hd__sdfxtp_1 --delays-only --cache $(CACHE) $(WORKER_FLAG) \
	  --output build/stress_check_scan.txt

# golden points of the sample cells without constraint tables, then the checks of the built library
built: setup
	$(STEP)
	for pair in $(call SAMPLE,golden); do \
	  $(BISTABLE) golden --check $${pair#*=} --cell-of-sample $${pair%%=*} $(WORKER_FLAG) || exit 1; \
	done
	BISTABLE_PLAN=sample $(BIN)/python -m pytest -q tests/built

signoff:
	$(STEP)
	signoff run signoff/bistable.toml
	signoff run signoff/reference.toml

pending:
	@echo "signoff/pending, the open items:"
	@cat signoff/pending

clean:
	rm -rf build

# the single-finger stress fault's check: the rule against the layout on dfxtp_1's clock-to-Q at
# 1.40 V, where the stress terms move delays most
stress-narrow-check: setup extract
	$(BISTABLE) stress check --cell sky130_fd_sc_hd__dfxtp_1 --delays-only --corner tt_025C_1v40 \
	  --cache $(CACHE) $(WORKER_FLAG)

# narrow build for fault runs: setup of one cell on the kit's 3 by 3 points, one corner, empty cache
narrow: setup
	rm -f build/narrow.sqlite
	$(BISTABLE) --results build/narrow characterise --cell bistable__dff_1 --corner tt_025C_1v80 \
	  --check setup --kit-points --delay-grid 0 3 6 --cache build/narrow.sqlite --quiet
	$(BISTABLE) --results build/narrow liberty --cell bistable__dff_1 --corner tt_025C_1v80 --partial --staging

# the swapped-edge fault's check: the narrow build, then a direct search at each of its grid points
narrow-check: narrow
	$(BISTABLE) --results build/narrow offgrid --cell bistable__dff_1 --corner tt_025C_1v80 --check setup --where grid

# doc/results.rst from the drive 1 cells of the last product run and the reference comparison
results: setup
	$(BISTABLE) report --plan product --cell bistable__dff_1 --cell bistable__dffr_1 $(CORNER_FLAGS) \
	  --format rst --reference-csv build/signoff/reference/models/reference.tt_025C_1v80.csv --output doc/results.rst
