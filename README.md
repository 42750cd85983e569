# Gethra

Gethra draws, signs off and characterises `gethra_mt`, a power-gated MTCMOS standard-cell library
for SKY130 (sky130A under `$PDK_ROOT`): low-Vt slices on virtual rails VDDV/GNDV, high-Vt sleep
switches, a retention latch and flip-flop, a register macro, with LEF, Liberty, Verilog and
datasheets. The specification is `../shared/spec/README.md` (cited as "Gethra specification,
section N"); what is not yet met is printed by CI as the unmet list.

## The two commands

On a fresh machine with the reference tools (Magic, netgen, KLayout, ngspice, OpenSTA, OpenROAD,
Icarus Verilog) on PATH and `PDK_ROOT` set:

```
make          # builds the library: every cell (.mag, GDS, LEF), Liberty, Verilog, datasheets
make test     # runs the tests (pytest) and prints the unmet list at the end
```

Both install the Python packages the project imports (gdstk, numpy, scipy, pytest, and
matplotlib, which draws the plots of `docs/power_gating.md` with its Agg canvas; pinned to 3.11.2, since a
test compares the committed plots byte for byte with a regeneration) with pip on
first use and stop with a clear message when a reference tool is missing (`python3 -m gethra.tools`).
`.ci/run` is CI's entry: it calls `make test` pinned (taskset) to the `ci_cores` cores of
values.toml, prints the count, and judges the run's time with `gethra/citime.py` (Gethra
specification, section 7.8); `make test` runs pytest under coreutils `timeout` with the time left
of that limit. `.ci/run` took 1559 s on 2 cores (1978 passed, 4 listed misses; fresh clone of
commit 4b6d8ac, 2026-12-17; the switched-row benches, their independent bench and the mismatch run
take about half of it); `make` on a fresh clone of the same commit took 40 s on this 8-core
machine (it draws, extracts, finds the recorded inputs unchanged and characterises nothing, and
writes the power-gating report only where it changed; no committed file changed), and a second
`make` ran nothing. No package named by the specification is missing
from the registries here, so none is replaced.

## The flow

| target | what it does |
|---|---|
| `make cells` | draws every cell: `build/mag/*.mag`, `build/gds/*.gds`, `build/lef/*.lef` |
| `make views` | writes the committed LEF views `views/lef/*.lef` (a test compares them with the generator's) |
| `make arrays` | the sign-off arrangements: each cell between tap slices in a row capped by rail ties; the switched rows (a header row, a footer row, and each with one switch cell only); a three-row abutment array with a mirrored row of each kind of row (unswitched, header, footer); and the pairs array, in which every ordered pair of cells abuts left-right in normal and mirrored rows and one above the other across each kind of shared rail |
| `make drc` | Magic `drc(full)` and the kit KLayout deck (feol, beol, offgrid, floating_met) on every arrangement |
| `make lvs` | Magic extraction and netgen against the hand-written schematics in `schematics/` |
| `make pex` | extraction with parasitic capacitance at the CI corners (tt `ngspice()`, ss `ngspice(hrhc)`) |
| `make pexsim` | the extracted INV against its Verilog model; the stated DC tests of the INV row, of each switch cell (on-current at a stated drop, off-leakage) and of the switched rows, at tt and ss |
| `make lib` | one characterisation run per CI corner: Gethra's extracted cells and the kit cells `sky130_fd_sc_hd__inv_1` and `lpflow_clkinvkapwr_1` (extracted from the kit GDS at run time, devices checked against the kit netlist) in one ngspice session, the switch cells (leakage on and off, SL capacitance, on-resistance and off-current) in a second, then the FO4 delays in a third: `views/lib/gethra_mt__<corner>.lib`, `docs/kit_bench/kit_bench__<corner>.json` and `docs/switch_bench/switch_bench__<corner>.json`, each recording its run (commit, date, tool versions, netlist hashes) |
| `make verilog` | `views/verilog/gethra_mt.v`, specify delays from the Liberty file; the switch cells' switched rail follows its true rail unless SL turns it off (with USE_POWER_PINS) |
| `make datasheets` | `docs/datasheets/<cell>.md` and `docs/spine.md`: per corner, Gethra beside each kit cell on Gethra's bench and in the kit Liberty, with FO4; for a switch cell its size, width per area, gate length and why, Ron, Ioff and leakage per corner, every switch's sleep leakage side by side, and the speed penalty and sleep-current reduction of each switched row with the cell at its end (`docs/power_gating/rowbench__<corner>.json`); each names the run its Liberty file or bench file records |
| `make pnr` | the routed blocks of `gethra/pnr/block.toml`, one per kind of row: `gethra_spine` on header rows (`gethra_mt__hdr_7` and `gethra_mt__hdr_14` at the row ends, SL a block input, one VDDV net per row pair), `gethra_spine_ftr` on footer rows (`gethra_mt__ftr_5` and `gethra_mt__ftr_10`, one GNDV net per row pair) and `gethra_spine_tie` on unswitched rows (`gethra_mt__railtie_1` at both ends, SL tied to GND). Each: OpenROAD place and route, Magic merged GDS, DRC and LVS, the rows read from the DEF, the netlist and the extraction; on `gethra_spine` also OpenSTA at tt and ss and a transient of the extracted block that puts the rows to sleep and wakes them at tt and ss. `python3 -m gethra.pnr BLOCK` runs one block |
| `make gating` | the switched-row benches at tt and ss (`python3 -m gethra.rowbench`, Gethra specification, section 6.3.1): every configuration of `gethra/rowbench.toml` (header row, footer row, one per switch size, the unswitched row) built from the extracted slices, chain, ring, together, sleep and wake benches and the paper's sweep (section 6.1) in one ngspice session per corner: `docs/power_gating/rowbench__<corner>.json`; then the datasheets and the report |
| `make report` | `docs/power_gating.md` and the sweep's plots `docs/power_gating/*.png` from the committed bench files only (`python3 -m gethra.pgreport`, no simulation): every configuration side by side per corner, the gated configuration against the three limits of values.toml [switch] and the one that binds, the worst corner of each figure with the simulated on-currents, the paper's sweep beside its reference figures, process spread and mismatch (or "not run"); part of `make`, and it writes no file whose content is unchanged |
| `make corners` | the same runs at ff, sf and fs (`views/lib`, `docs/kit_bench`, `docs/switch_bench`, and the switched-row benches `docs/power_gating/rowbench__<corner>.json`), then the datasheets and the power-gating report (CI re-characterises them to compare, it does not run the target) |

Every output is a file made from the sources it depends on: a second `make` with nothing changed
runs nothing. A Liberty file records a hash of the inputs of the run that made it; when `make`
finds it older than its sources (a fresh clone) but made from the same inputs, it touches it and
characterises nothing, so `make` on an unchanged checkout rewrites no committed file. `python3 -m
gethra.charz lib --force` characterises regardless.

## Layout of the repository

- `gethra/geometry.py`: the geometry core (rectangles and polygons on Magic types, cells, instances, ports).
- `gethra/tech/`: the technology data: `rules.toml` (the rule table), `layers.toml` (the layer map),
  `template.toml` (the slice template), and `values.toml`, a verbatim copy of the specification's values.
- `gethra/rulecheck.py`: the core's own width and spacing check.
- `gethra/writers/`: `.mag`, GDS (through gdstk) and LEF writers.
- `gethra/pcells.py`: contacts, via stacks, the fingered FET, taps. `gethra/cells.py`: the slices on
  the template (tap, INV, rail tie); `gethra/switches.py`: the switch slices, header Q1
  `gethra_mt__hdr_<n>` and footer Q2 `gethra_mt__ftr_<n>` (sizes and placement in `template.toml`
  [switch.*]); `gethra/arrays.py`: the sign-off arrangements.
- `gethra/signoff/`: the DRC, LVS and extraction runners with their Tcl; `pexsim.py` and
  `switchdc.py` with `pexsim.toml`: the extracted-netlist simulations and stated DC tests.
- `gethra/pnr.py` with `gethra/pnr/` (one flow script, `block.toml` listing the blocks, their Verilog
  and SDC, `sleep.toml`): the routed blocks; `gethra/switched.py` reads a block's rows from a run's
  files; `gethra/blocksleep.py` is the sleep transient of the header block's extraction.
- `gethra/tools.py`: the reference tools on PATH, and the one function that runs any of them with
  its time-out (`gethra/tools.toml`): a run past it is killed and fails, as does a tool that dies
  on a signal.
- `gethra/charz.py`, `gethra/liberty.py`, `gethra/verilog.py`: characterisation and views;
  `gethra/kitbench.py`: the kit cells on Gethra's bench (`docs/kit_bench/`); `gethra/switchbench.py`:
  the switch cells' Ron and Ioff (`docs/switch_bench/`); `gethra/runid.py`: the
  identity of a characterisation run; `gethra/signoff/kitcells.py`: extraction of the kit cells.
- `gethra/unmet.py`: the unmet list (a pytest plugin). `gethra/coverage.toml` and
  `gethra/coverage.py`: which gates of section 7 apply to each kind of cell and which cells a gate
  case covers; a cell item is proven only through all of them, and `tests/test_coverage.py` fails
  when a cell of `gethra.cells.all_cells()` is missing from a gate's own case list.
- `gethra/rowbench.py` with `rowbench.toml`: the switched-row benches; `gethra/gatesweep.py` with
  `gatesweep.toml`: the paper's sweep; `gethra/pgreport.py` with `pgreport.toml`, `gethra/pgdata.py`
  (reads and checks the bench files) and `gethra/pgplot.py` (the plots, matplotlib): the report
  `docs/power_gating.md`.
- `gethra/citime.py`: the CI time limit of section 7.8 and the cores of CI.
- `schematics/`: hand-written SPICE schematics. `tests/`: pytest; `tests/cases/` inputs written here.

Build output (GDS, tool-written files, extraction, logs) goes under `build/` and is never committed.
