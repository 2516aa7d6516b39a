# hullcheck build and test
PYTHON ?= .venv/bin/python
BUILD := build
JOBS ?= $(shell nproc)
CONFIG := signoff/hullcheck.toml
NO_LIBERTY := $(basename $(notdir $(shell grep -l '^liberty = false' cells/hc_*.toml)))

# Make the environment only for the default PYTHON. An interpreter given on the command line is used as it is.
ENVIRONMENT := $(if $(filter .venv/bin/python,$(PYTHON)),.venv/requirements.stamp)

.PHONY: all cells verilog views extract kit-extract liberty kit-lvs kit-scan decks access cases block critical-charge pytest signoff report test clean

all: cells verilog kit-lvs decks access block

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

# functional models with their delays from the tt Liberty
verilog: $(ENVIRONMENT) liberty
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m hullcheck verilog --out $(BUILD)/verilog --liberty $(BUILD)/lib/hullcheck_tt.lib

# Copy rebuilt views over the committed ones after a deliberate change
views: cells verilog
	mkdir -p lib
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/lib/*.lib lib/

extract: cells
	@echo "make: $@ at $$(date +%T)"
	signoff extract $(CONFIG)

# the nearest kit gates, extracted the same way, for the comparison and the critical-charge study
kit-extract: $(ENVIRONMENT)
	@echo "make: $@ at $$(date +%T)"
	signoff extract $(CONFIG) sg13g2_inv_1 sg13g2_nand4_1 sg13g2_a21oi_1 sg13g2_a22oi_1 --to $(BUILD)/extracted/kit \
		--out $(BUILD)/signoff/kit_extract

# Liberty of every corner from the extracted netlists
liberty: $(ENVIRONMENT) extract
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m hullcheck characterize --out $(BUILD)/lib --jobs $(JOBS)

kit-lvs: $(ENVIRONMENT) cells
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m hullcheck kit-lvs --gds $(BUILD)/gds --out $(BUILD)/kitlvs --jobs $(JOBS)

# the three hullcheck decks on every library cell
decks: $(ENVIRONMENT) cells
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m hullcheck check $(BUILD)/gds/library.gds --work $(BUILD)/check/library --report $(BUILD)/check/library.lyrdb

# the decks over the kit's own library, against the expected findings
kit-scan: $(ENVIRONMENT)
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m hullcheck kit-scan --work $(BUILD)/check/kit --report $(BUILD)/kit_scan.md

# OpenROAD's access points of every pin of every cell, in N and FS
access: $(ENVIRONMENT) cells
	@echo "make: $@ at $$(date +%T)"
	mkdir -p $(BUILD)/access
	for orient in N FS; do \
		env ACCESS_ORIENT=$$orient ACCESS_LEF=$(BUILD)/lef ACCESS_OUT=$(BUILD)/access/$$orient \
			openroad -exit -no_init flow/pin_access.tcl > $(BUILD)/access/$$orient.out 2>&1 \
			|| { tail -20 $(BUILD)/access/$$orient.out; exit 1; }; \
	done
	$(PYTHON) -m hullcheck.access $(BUILD)/access/N/access.txt $(BUILD)/access/FS/access.txt

# reports/cells.md from the build
report: $(ENVIRONMENT) access
	$(PYTHON) -m hullcheck report

# every deck case, with its hits
cases: $(ENVIRONMENT)
	$(PYTHON) tests/cases/layouts.py $(BUILD)/cases/cases.gds
	@status=0; $(PYTHON) -m hullcheck check $(BUILD)/cases/cases.gds --work $(BUILD)/check/cases \
		--report $(BUILD)/check/cases.lyrdb || status=$$?; \
	[ $$status -le 1 ] || { echo "make: a deck could not run on the cases"; exit $$status; }

# the critical-charge study at every corner and its report; signoff runs the same study as a bench
critical-charge: $(ENVIRONMENT) extract kit-extract
	@echo "make: $@ at $$(date +%T)"
	mkdir -p $(BUILD)/upset
	for corner in tt ss; do \
		$(PYTHON) -m hullcheck.upset --corner $$corner --work $(BUILD)/upset/$$corner \
			--json $(BUILD)/upset/$$corner.json || exit $$?; \
	done
	$(PYTHON) -m hullcheck.upset --report reports/critical_charge.md --json $(BUILD)/upset/tt.json $(BUILD)/upset/ss.json

# the routed block of every row cell, from the rebuilt LEF and GDS
block: $(ENVIRONMENT) cells liberty
	@echo "make: $@ at $$(date +%T)"
	mkdir -p $(BUILD)/block
	@status=0; env BLOCK_OUT=$(BUILD)/block BLOCK_LEF=$(BUILD)/lef time -v -o $(BUILD)/block/flow.time \
		openroad -exit -no_init flow/block.tcl > $(BUILD)/block/flow.out 2>&1 || status=$$?; \
	grep -E "^block:|DRT-0199|IFP-0001|DPL-0001|TAP-000" $(BUILD)/block/flow.out; \
	grep -E "Elapsed|Maximum resident" $(BUILD)/block/flow.time; exit $$status
	env BLOCK_OUT=$(BUILD)/block BLOCK_LIBERTY=$(BUILD)/lib/hullcheck_tt.lib BLOCK_NO_LIBERTY="$(NO_LIBERTY)" \
		sta -exit flow/sta.tcl > $(BUILD)/block/sta.rpt 2>&1 || { cat $(BUILD)/block/sta.rpt; exit 1; }
	@grep -E "^sta:|^worst slack" $(BUILD)/block/sta.rpt
	$(PYTHON) -m hullcheck.rows $(BUILD)/block/hc_block.def $(BUILD)/lef
	$(PYTHON) flow/def2gds.py $(BUILD)/block/hc_block.def $(BUILD)/lef $(BUILD)/gds $(BUILD)/block/hc_block.gds
	$(PYTHON) -m hullcheck check $(BUILD)/block/hc_block.gds --work $(BUILD)/check/block --report $(BUILD)/check/block.lyrdb

pytest: $(ENVIRONMENT) cells liberty verilog extract kit-extract block
	@echo "make: $@ at $$(date +%T)"
	$(PYTHON) -m pytest -q -rA -n $(JOBS) --dist worksteal --durations=15 tests

# signoff's exit code is the verdict: FAIL and ERROR are non-zero, OPEN is zero
signoff: cells liberty verilog block
	@echo "make: $@ at $$(date +%T)"
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest kit-lvs decks access kit-scan signoff

clean:
	rm -rf $(BUILD)
