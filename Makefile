# Gethra flow. `make` builds every cell and view (the main job); `make test` runs the tests.
# Targets read like the flow: cells, drc, lvs, pex, lib, pnr, gating, corners.
#
# The outputs are real files (or stamps under build/) that depend on the sources they are made
# from, so a second `make` with nothing changed runs nothing. A Liberty file records the hash of
# the inputs of the run that made it (gethra.runid): when make finds it older than its sources but
# its inputs unchanged (a fresh clone), `gethra.charz lib` touches it and characterises nothing, so
# `make` on an unchanged checkout rewrites no committed file.
PY ?= python3
export PYTHONPATH := $(CURDIR)
SETUP := build/.setup
CI_CORNERS := tt ss
MORE_CORNERS := ff sf fs

# The sources each output depends on.
LAYOUT_SRC := $(wildcard gethra/geometry.py gethra/cells.py gethra/switches.py gethra/pcells.py gethra/build.py \
	gethra/arrays.py gethra/writers/*.py gethra/tech/*.toml gethra/tech/__init__.py)
PEX_SRC := $(wildcard gethra/signoff/pex.py gethra/signoff/simbase.py gethra/signoff/pexsim.toml \
	gethra/signoff/lvs.py gethra/signoff/run.py \
	gethra/signoff/magic_extract.tcl gethra/signoff/kitcells.py gethra/signoff/kit_extract.tcl)
CHARZ_SRC := $(wildcard gethra/charz.py gethra/charz.toml gethra/ngspice.py gethra/liberty.py \
	gethra/kitbench.py gethra/switchbench.py gethra/benchfile.py gethra/runid.py gethra/signoff/pexsim.toml)
# What the power-gating report and the switch datasheets read of the switched-row benches.
REPORT_SRC := $(wildcard docs/power_gating/*.json gethra/pgreport.py gethra/pgdata.py gethra/pgplot.py \
	gethra/pgreport.toml gethra/rowbench.toml gethra/gatesweep.toml gethra/tech/values.toml gethra/tech/template.toml)
LIBS := $(patsubst %,views/lib/gethra_mt__%.lib,$(CI_CORNERS))
MORE_LIBS := $(patsubst %,views/lib/gethra_mt__%.lib,$(MORE_CORNERS))
VERILOG := views/verilog/gethra_mt.v

.PHONY: all setup cells views arrays drc lvs pex pexsim lib verilog datasheets report pnr gating corners signoff test clean

all: cells views lib verilog datasheets report

# Python packages the project imports (pyproject.toml); the EDA tools are checked, not installed.
$(SETUP): pyproject.toml
	@mkdir -p build
	$(PY) -m pip install --quiet --disable-pip-version-check gdstk numpy scipy pytest matplotlib==3.11.2
	$(PY) -m gethra.tools
	@touch $@

setup: $(SETUP)

cells: build/.cells
build/.cells: $(LAYOUT_SRC) | $(SETUP)
	$(PY) -m gethra.build cells
	@touch $@

# The committed LEF views (views/lef); a test compares them with the generator's.
views: build/.views
build/.views: build/.cells
	$(PY) -m gethra.build views
	@touch $@

arrays: build/.arrays
build/.arrays: build/.cells
	$(PY) -m gethra.build arrays
	@touch $@

drc: arrays
	$(PY) -m gethra.signoff drc

lvs: arrays
	$(PY) -m gethra.signoff lvs

# Extraction with parasitic capacitance at the CI corners (the kit cells and the switch cells are
# extracted by `lib`, where their netlist is missing or older than their layout).
pex: build/.pex
build/.pex: build/.arrays $(PEX_SRC)
	$(PY) -m gethra.signoff.pex
	@touch $@

# The extracted INV against its Verilog model, and the stated DC tests of the INV row, the switch
# cells and the switched rows, at the CI corners.
pexsim: pex
	$(PY) -m gethra.signoff.pexsim

# One characterisation run per corner: Gethra's cells and the kit cells on the same bench, and the
# FO4 delays; writes views/lib/gethra_mt__<corner>.lib, docs/kit_bench/kit_bench__<corner>.json and
# docs/switch_bench/switch_bench__<corner>.json (the switch cells' Ron and Ioff).
lib: $(LIBS)
views/lib/gethra_mt__%.lib: build/.pex $(CHARZ_SRC)
	$(PY) -m gethra.charz lib --corner $*

verilog: $(VERILOG)
$(VERILOG): views/lib/gethra_mt__tt.lib gethra/verilog.py
	$(PY) -m gethra.verilog

datasheets: build/.datasheets
build/.datasheets: $(LIBS) $(wildcard $(MORE_LIBS) docs/kit_bench/*.json docs/switch_bench/*.json) gethra/datasheet.py \
	gethra/runid.py gethra/signoff/pexsim.toml build/.cells $(REPORT_SRC)
	$(PY) -m gethra.datasheet
	@touch $@

# docs/power_gating.md and its plots, written from the committed bench files of the switched-row
# benches (docs/power_gating/*.json) only: no simulation. It writes a file only where its text or
# bytes change, so `make` on an unchanged checkout rewrites no committed file.
report: build/.report
build/.report: $(REPORT_SRC) | $(SETUP)
	$(PY) -m gethra.pgreport
	@touch $@

pnr: cells lib
	$(PY) -m gethra.pnr

# The switched-row benches at the CI corners (Gethra specification, section 6.3.1, with the paper's
# sweep of 6.1): docs/power_gating/rowbench__<corner>.json; the mismatch spread of the gated row at
# tt_mm (section 6.2): docs/power_gating/mismatch__tt_mm.json; then the datasheets (the switch
# cells' speed penalty and sleep-current reduction) and the power-gating report.
gating: build/.cells
	$(PY) -m gethra.rowbench
	$(PY) -m gethra.mismatch
	$(PY) -m gethra.datasheet
	$(PY) -m gethra.pgreport

# Liberty, the kit bench and the switched-row benches at the corners that CI does not run (ff, sf,
# fs; Gethra specification, section 6.3); then the datasheets and the power-gating report again,
# which show every corner.
corners: build/.cells
	$(PY) -m gethra.charz lib --corner ff --corner sf --corner fs
	$(PY) -m gethra.rowbench --corner ff --corner sf --corner fs
	$(PY) -m gethra.datasheet
	$(PY) -m gethra.pgreport

signoff: drc lvs pexsim

# pytest under coreutils `timeout`: the bound is the CI time of values.toml [gates] ci_minutes_max
# (Gethra specification, section 7.8), less the time .ci/run has spent when it set GETHRA_CI_T0.
test: cells arrays
	@bound=$$($(PY) -m gethra.citime timeout) || exit 1; \
	echo "make test: pytest under timeout $$bound s (values.toml [gates] ci_minutes_max, section 7.8)"; \
	timeout --kill-after=30 "$$bound" $(PY) -m pytest -q tests; rc=$$?; \
	if [ $$rc -eq 124 ] || [ $$rc -eq 137 ]; then echo "make test: pytest ran past $$bound s and was stopped"; fi; \
	exit $$rc

clean:
	rm -rf build
