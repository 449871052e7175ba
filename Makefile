# bistable-setup-surrogate: set-up, characterisation and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
BISTABLE := $(BIN)/bistable
CACHE ?= build/cache.sqlite
WORKERS ?=
WORKER_FLAG := $(if $(WORKERS),--workers $(WORKERS),)

CORNERS := tt_025C_1v80 tt_025C_1v40
CELLS := bistable__dff_1
REFERENCE_CELLS := sky130_fd_sc_hd__dfxtp_1

.PHONY: setup library test unit sample reference extract built signoff pending narrow results clean

# each step of the CI log starts with its name and the UTC time
STEP = @echo "== $@ started $$(date -u +%H:%M:%S)"

setup: $(BIN)/.installed

$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	touch $@

# the main job: every cell at both corners
library: setup
	$(STEP)
	for cell in $(CELLS); do \
	  $(BISTABLE) characterise --cell $$cell $(foreach corner,$(CORNERS),--corner $(corner)) \
	    --cache $(CACHE) $(WORKER_FLAG) || exit 1; \
	done
	for corner in $(CORNERS); do \
	  $(BISTABLE) liberty $(foreach cell,$(CELLS),--cell $(cell)) --corner $$corner || exit 1; \
	done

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

# CI sample: the full grid of every sample cell at both corners
sample: library
	$(STEP)
	$(BISTABLE) report $(foreach cell,$(CELLS),--cell $(cell)) $(foreach corner,$(CORNERS),--corner $(corner))

extract:
	signoff extract signoff/reference.toml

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

built: setup
	$(STEP)
	$(BISTABLE) offgrid --cell bistable__dff_1 --corner tt_025C_1v80 --corner tt_025C_1v40 $(WORKER_FLAG)
	$(BIN)/python -m pytest -q tests/built

signoff:
	$(STEP)
	signoff run signoff/bistable.toml
	signoff run signoff/reference.toml

pending:
	@echo "signoff/pending, the open items:"
	@cat signoff/pending

clean:
	rm -rf build

# narrow build for fault runs: setup of one cell on the kit's 3 by 3 points, one corner, empty cache
narrow: setup
	rm -f build/narrow.sqlite
	$(BISTABLE) --results build/narrow characterise --cell bistable__dff_1 --corner tt_025C_1v80 \
	  --check setup --kit-points --delay-grid 0 3 6 --cache build/narrow.sqlite --quiet
	$(BISTABLE) --results build/narrow liberty --cell bistable__dff_1 --corner tt_025C_1v80 --partial

# doc/results.rst from the last full run and the reference comparison
results: setup
	$(BISTABLE) report $(foreach cell,$(CELLS),--cell $(cell)) $(foreach corner,$(CORNERS),--corner $(corner)) \
	  --format rst --reference-csv build/signoff/reference/models/reference.tt_025C_1v80.csv --output doc/results.rst
