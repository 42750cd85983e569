# Gethra flow. `make` builds every cell and view (the main job); `make test` runs the tests.
# Targets read like the flow: cells, drc, lvs, pex, lib, pnr, corners.
PY ?= python3
export PYTHONPATH := $(CURDIR)
SETUP := build/.setup

.PHONY: all setup cells views arrays drc lvs pex pexsim lib verilog datasheets pnr corners signoff test clean

all: cells views lib verilog datasheets

# Python packages the project imports (pyproject.toml); the EDA tools are checked, not installed.
$(SETUP): pyproject.toml
	@mkdir -p build
	$(PY) -m pip install --quiet --disable-pip-version-check gdstk numpy scipy pytest
	$(PY) -m gethra.tools
	@touch $@

setup: $(SETUP)

cells: $(SETUP)
	$(PY) -m gethra.build cells

# The committed LEF views (views/lef); a test compares them with the generator's.
views: cells
	$(PY) -m gethra.build views

arrays: cells
	$(PY) -m gethra.build arrays

drc: arrays
	$(PY) -m gethra.signoff drc

lvs: arrays
	$(PY) -m gethra.signoff lvs

pex: arrays
	$(PY) -m gethra.signoff.pex

# The extracted INV against its Verilog model, and the rows' stated DC test, at the CI corners.
pexsim: pex
	$(PY) -m gethra.signoff.pexsim

lib: pex
	$(PY) -m gethra.charz lib

verilog: lib
	$(PY) -m gethra.verilog

datasheets: lib
	$(PY) -m gethra.datasheet

pnr: cells lib
	$(PY) -m gethra.pnr

# Liberty at the corners that CI does not run (ff, sf, fs; Gethra specification, section 6.3).
corners: cells
	$(PY) -m gethra.charz lib --corner ff --corner sf --corner fs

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
