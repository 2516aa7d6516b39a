# hullcheck build and test
PYTHON ?= .venv/bin/python
BUILD := build
JOBS ?= $(shell nproc)
CONFIG := signoff/hullcheck.toml

# Make the environment only for the default PYTHON. An interpreter given on the command line is used as it is.
ENVIRONMENT := $(if $(filter .venv/bin/python,$(PYTHON)),.venv/requirements.stamp)

.PHONY: all cells verilog views extract kit-lvs decks cases block pytest signoff test clean

all: cells verilog kit-lvs decks block

# Python environment, made again whenever requirements.txt is newer
.venv/requirements.stamp: requirements.txt
	@echo "make: Python environment at $$(date +%T)"
	python3 -m venv .venv
	.venv/bin/pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

# ONLY=NAME rebuilds one cell and the library file, as each fault does
cells: $(ENVIRONMENT)
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m hullcheck cells --out $(BUILD) $(if $(ONLY),--cell $(ONLY))
	$(PYTHON) -m hullcheck lef --gds $(BUILD)/gds --out $(BUILD)/lef $(if $(ONLY),--cell $(ONLY))

verilog: $(ENVIRONMENT)
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m hullcheck verilog --out $(BUILD)/verilog

# Copy rebuilt views over the committed ones after a deliberate change
views: cells verilog
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/verilog/*.v verilog/

extract: cells
	@echo "make: $@ at $$(date +%T)"
	signoff extract $(CONFIG)

kit-lvs: $(ENVIRONMENT) cells
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m hullcheck kit-lvs --gds $(BUILD)/gds --out $(BUILD)/kitlvs --jobs $(JOBS)

# the three hullcheck decks on every library cell
decks: $(ENVIRONMENT) cells
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m hullcheck check $(BUILD)/gds/library.gds --work $(BUILD)/check/library --report $(BUILD)/check/library.lyrdb

# every deck case, with its hits
cases: $(ENVIRONMENT)
	$(PYTHON) tests/cases/layouts.py $(BUILD)/cases/cases.gds
	@status=0; $(PYTHON) -m hullcheck check $(BUILD)/cases/cases.gds --work $(BUILD)/check/cases \
		--report $(BUILD)/check/cases.lyrdb || status=$$?; \
	[ $$status -le 1 ] || { echo "make: a deck could not run on the cases"; exit $$status; }

# the routed block of every row cell, from the rebuilt LEF and GDS
block: $(ENVIRONMENT) cells
	@echo "make: $@ at $$(date +%T)"
	mkdir -p $(BUILD)/block
	@status=0; env BLOCK_OUT=$(BUILD)/block BLOCK_LEF=$(BUILD)/lef time -v -o $(BUILD)/block/flow.time \
		openroad -exit -no_init flow/block.tcl > $(BUILD)/block/flow.out 2>&1 || status=$$?; \
	grep -E "^block:|DRT-0199|IFP-0001|DPL-0001|TAP-000" $(BUILD)/block/flow.out; \
	grep -E "Elapsed|Maximum resident" $(BUILD)/block/flow.time; exit $$status
	$(PYTHON) -m hullcheck.rows $(BUILD)/block/hc_block.def $(BUILD)/lef
	$(PYTHON) flow/def2gds.py $(BUILD)/block/hc_block.def $(BUILD)/lef $(BUILD)/gds $(BUILD)/block/hc_block.gds
	$(PYTHON) -m hullcheck check $(BUILD)/block/hc_block.gds --work $(BUILD)/check/block --report $(BUILD)/check/block.lyrdb

pytest: $(ENVIRONMENT) cells verilog extract block
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m pytest -q -rA tests

# signoff's exit code is the verdict: FAIL and ERROR are non-zero, OPEN is zero
signoff: cells verilog block
	@echo "make: $@ at $$(date +%T)"
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest kit-lvs decks signoff

clean:
	rm -rf $(BUILD)
