# hullcheck build and test
PYTHON ?= .venv/bin/python
BUILD := build
JOBS ?= $(shell nproc)
CONFIG := signoff/hullcheck.toml

.PHONY: all cells verilog views extract kit-lvs decks cases pytest signoff test clean

all: cells verilog kit-lvs decks

cells:
	$(PYTHON) -m hullcheck cells --out $(BUILD)
	$(PYTHON) -m hullcheck lef --gds $(BUILD)/gds --out $(BUILD)/lef

verilog:
	$(PYTHON) -m hullcheck verilog --out $(BUILD)/verilog

# Copy rebuilt views over the committed ones after a deliberate change
views: cells verilog
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/verilog/*.v verilog/

extract: cells
	signoff extract $(CONFIG)

kit-lvs: cells
	$(PYTHON) -m hullcheck kit-lvs --gds $(BUILD)/gds --out $(BUILD)/kitlvs --jobs $(JOBS)

# the three hullcheck decks on every library cell
decks: cells
	$(PYTHON) -m hullcheck check $(BUILD)/gds/library.gds --work $(BUILD)/check/library --report $(BUILD)/check/library.lyrdb

# every deck case, with its hits
cases:
	$(PYTHON) tests/cases/layouts.py $(BUILD)/cases/cases.gds
	-$(PYTHON) -m hullcheck check $(BUILD)/cases/cases.gds --work $(BUILD)/check/cases --report $(BUILD)/check/cases.lyrdb

pytest: cells verilog extract
	$(PYTHON) -m pytest -q -rA tests

# signoff's exit code is the verdict: FAIL and ERROR are non-zero, OPEN is zero
signoff: cells verilog
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest kit-lvs decks signoff

clean:
	rm -rf $(BUILD)
