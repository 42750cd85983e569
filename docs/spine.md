# Spine report: gethra_mt__inv_1 beside the kit's inverters

Made by `python3 -m gethra.datasheet` from the committed Liberty files `views/lib/gethra_mt__<corner>.lib` and kit bench files `docs/kit_bench/kit_bench__<corner>.json`, both written by `make lib` (tt, ss) and `make corners` (ff, sf, fs): `python3 -m gethra.charz lib`, one ngspice session per corner on the Magic extraction with parasitic capacitance at the corner's style, in which Gethra's INV and the kit cells `sky130_fd_sc_hd__inv_1` and `sky130_fd_sc_hd__lpflow_clkinvkapwr_1` (extracted from the kit GDS at run time, their devices checked against the kit's netlist, never committed) are characterised by the same code; the FO4 delays (Gethra specification, section 6.4.1) in a second session of the same run. The kit Liberty columns come from the kit's files under `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/`. The runs:

- tt: `views/lib/gethra_mt__tt.lib` and `docs/kit_bench/kit_bench__tt.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 829a68fa0410.
- ss: `views/lib/gethra_mt__ss.lib` and `docs/kit_bench/kit_bench__ss.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 05159714cacb.
- ff: `views/lib/gethra_mt__ff.lib` and `docs/kit_bench/kit_bench__ff.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 e6b38e302885.
- sf: `views/lib/gethra_mt__sf.lib` and `docs/kit_bench/kit_bench__sf.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 79652a6efec3.
- fs: `views/lib/gethra_mt__fs.lib` and `docs/kit_bench/kit_bench__fs.json`, run of commit b7ea40f5f465, 2026-12-17 16:58 UTC, ngspice-45, Magic 8.3.629, inputs sha256 3605149b1acf.

Corner tt (tt_025C_1v80: models tt, 25 C, 1.80 V):

| figure | Gethra gethra_mt__inv_1 | inv_1 on Gethra's bench | inv_1, kit Liberty | lpflow_clkinvkapwr_1 on Gethra's bench | lpflow_clkinvkapwr_1, kit Liberty |
|---|---|---|---|---|---|
| area (um^2) | 3.754 | 3.754 | 3.754 | 3.754 | 3.754 |
| cell_rise (ns) | 0.05547 | 0.06731 | 0.05663 | 0.05153 | 0.04815 |
| cell_fall (ns) | 0.03532 | 0.03962 | 0.04105 | 0.05287 | 0.05705 |
| rise_transition (ns) | 0.05068 | 0.05237 | 0.04042 | 0.03323 | 0.02996 |
| fall_transition (ns) | 0.02232 | 0.02549 | 0.02535 | 0.03508 | 0.03781 |
| rise_power (pJ) | 0.01644 | 0.01245 | 0.01254 | 0.01471 | 0.01524 |
| fall_power (pJ) | -0.009323 | -0.006504 | -0.007122 | -0.008238 | -0.009253 |
| internal energy per cycle, rise + fall (pJ) | 0.007114 | 0.005951 | 0.005419 | 0.006467 | 0.005992 |
| supply energy per cycle, with the load's C V^2 (pJ) | 0.01867 | 0.0175 | 0.01697 | 0.01802 | 0.01754 |
| input capacitance A (pF) | 0.003645 | 0.002421 | 0.002302 | 0.00317 | 0.003017 |
| cell_leakage_power (nW) | 2.672 | 0.00146 | 0.005327 | 0.002681 | 0.001568 |
| FO4 delay, output rising (ns) | 0.1206 | 0.09479 | — | 0.08484 | — |
| FO4 delay, output falling (ns) | 0.06213 | 0.05302 | — | 0.0794 | — |
| FO4 delay, mean of the edges (ns) | 0.09136 | 0.0739 | — | 0.08212 | — |

Corner ss (ss_100C_1v60: models ss, 100 C, 1.60 V):

| figure | Gethra gethra_mt__inv_1 | inv_1 on Gethra's bench | inv_1, kit Liberty | lpflow_clkinvkapwr_1 on Gethra's bench | lpflow_clkinvkapwr_1, kit Liberty |
|---|---|---|---|---|---|
| area (um^2) | 3.754 | 3.754 | 3.754 | 3.754 | 3.754 |
| cell_rise (ns) | 0.07381 | 0.08823 | 0.07666 | 0.06621 | 0.06427 |
| cell_fall (ns) | 0.04973 | 0.05386 | 0.06473 | 0.08073 | 0.09524 |
| rise_transition (ns) | 0.07067 | 0.07373 | 0.062 | 0.04543 | 0.04482 |
| fall_transition (ns) | 0.02894 | 0.03441 | 0.04355 | 0.05909 | 0.07127 |
| rise_power (pJ) | 0.01341 | 0.01035 | 0.01052 | 0.01235 | 0.01248 |
| fall_power (pJ) | -0.007231 | -0.004956 | -0.005402 | -0.006326 | -0.007117 |
| internal energy per cycle, rise + fall (pJ) | 0.006183 | 0.005396 | 0.005115 | 0.006024 | 0.005364 |
| supply energy per cycle, with the load's C V^2 (pJ) | 0.01531 | 0.01452 | 0.01424 | 0.01515 | 0.01449 |
| input capacitance A (pF) | 0.003731 | 0.002503 | 0.00224 | 0.003384 | 0.00302 |
| cell_leakage_power (nW) | 7.888 | 0.005187 | 4.026 | 0.00248 | 4.28 |
| FO4 delay, output rising (ns) | 0.1718 | 0.1371 | — | 0.1346 | — |
| FO4 delay, output falling (ns) | 0.1012 | 0.08602 | — | 0.1424 | — |
| FO4 delay, mean of the edges (ns) | 0.1365 | 0.1116 | — | 0.1385 | — |

Corner ff (ff_n40C_1v95: models ff, -40 C, 1.95 V):

| figure | Gethra gethra_mt__inv_1 | inv_1 on Gethra's bench | inv_1, kit Liberty | lpflow_clkinvkapwr_1 on Gethra's bench | lpflow_clkinvkapwr_1, kit Liberty |
|---|---|---|---|---|---|
| area (um^2) | 3.754 | 3.754 | 3.754 | 3.754 | 3.754 |
| cell_rise (ns) | 0.0447 | 0.05921 | 0.046 | 0.04403 | 0.03878 |
| cell_fall (ns) | 0.0256 | 0.02854 | 0.0264 | 0.03865 | 0.04024 |
| rise_transition (ns) | 0.03976 | 0.04793 | 0.03306 | 0.03021 | 0.02657 |
| fall_transition (ns) | 0.01981 | 0.02249 | 0.02292 | 0.02749 | 0.02922 |
| rise_power (pJ) | 0.01934 | 0.01411 | 0.01421 | 0.01668 | 0.01727 |
| fall_power (pJ) | -0.01093 | -0.007857 | -0.008248 | -0.009909 | -0.01083 |
| internal energy per cycle, rise + fall (pJ) | 0.008405 | 0.006257 | 0.00596 | 0.006768 | 0.006442 |
| supply energy per cycle, with the load's C V^2 (pJ) | 0.02196 | 0.01981 | 0.01952 | 0.02032 | 0.02 |
| input capacitance A (pF) | 0.003645 | 0.002395 | 0.002303 | 0.003081 | 0.003007 |
| cell_leakage_power (nW) | 0.8573 | 0.004945 | 0.003146 | 0.008762 | 0.002307 |
| FO4 delay, output rising (ns) | 0.09091 | 0.08478 | — | 0.06732 | — |
| FO4 delay, output falling (ns) | 0.04282 | 0.03722 | — | 0.05316 | — |
| FO4 delay, mean of the edges (ns) | 0.06687 | 0.061 | — | 0.06024 | — |

Corner sf (sf_025C_1v80: models sf, 25 C, 1.80 V):

| figure | Gethra gethra_mt__inv_1 | inv_1 on Gethra's bench | inv_1, kit Liberty | lpflow_clkinvkapwr_1 on Gethra's bench | lpflow_clkinvkapwr_1, kit Liberty |
|---|---|---|---|---|---|
| area (um^2) | 3.754 | 3.754 | — | 3.754 | — |
| cell_rise (ns) | 0.06585 | 0.0767 | — | 0.05835 | — |
| cell_fall (ns) | 0.03029 | 0.03505 | — | 0.04584 | — |
| rise_transition (ns) | 0.05888 | 0.062 | — | 0.03829 | — |
| fall_transition (ns) | 0.02229 | 0.025 | — | 0.03206 | — |
| rise_power (pJ) | 0.01551 | 0.01204 | — | 0.01423 | — |
| fall_power (pJ) | -0.008777 | -0.006245 | — | -0.007839 | — |
| internal energy per cycle, rise + fall (pJ) | 0.006733 | 0.005799 | — | 0.00639 | — |
| supply energy per cycle, with the load's C V^2 (pJ) | 0.01828 | 0.01735 | — | 0.01794 | — |
| input capacitance A (pF) | 0.003447 | 0.002398 | — | 0.003112 | — |
| cell_leakage_power (nW) | 0.03458 | 0.002198 | — | 0.003232 | — |
| FO4 delay, output rising (ns) | 0.1551 | 0.1126 | — | 0.09817 | — |
| FO4 delay, output falling (ns) | 0.05244 | 0.04894 | — | 0.06883 | — |
| FO4 delay, mean of the edges (ns) | 0.1038 | 0.08075 | — | 0.0835 | — |

Corner fs (fs_025C_1v80: models fs, 25 C, 1.80 V):

| figure | Gethra gethra_mt__inv_1 | inv_1 on Gethra's bench | inv_1, kit Liberty | lpflow_clkinvkapwr_1 on Gethra's bench | lpflow_clkinvkapwr_1, kit Liberty |
|---|---|---|---|---|---|
| area (um^2) | 3.754 | 3.754 | — | 3.754 | — |
| cell_rise (ns) | 0.04881 | 0.05908 | — | 0.04554 | — |
| cell_fall (ns) | 0.04055 | 0.04425 | — | 0.06134 | — |
| rise_transition (ns) | 0.04647 | 0.04524 | — | 0.02997 | — |
| fall_transition (ns) | 0.0227 | 0.02658 | — | 0.04018 | — |
| rise_power (pJ) | 0.01738 | 0.01288 | — | 0.01522 | — |
| fall_power (pJ) | -0.009738 | -0.006799 | — | -0.008695 | — |
| internal energy per cycle, rise + fall (pJ) | 0.00764 | 0.006078 | — | 0.006524 | — |
| supply energy per cycle, with the load's C V^2 (pJ) | 0.01919 | 0.01763 | — | 0.01808 | — |
| input capacitance A (pF) | 0.003855 | 0.002453 | — | 0.003244 | — |
| cell_leakage_power (nW) | 143.3 | 0.001493 | — | 0.003004 | — |
| FO4 delay, output rising (ns) | 0.09965 | 0.08031 | — | 0.07509 | — |
| FO4 delay, output falling (ns) | 0.07323 | 0.05802 | — | 0.09447 | — |
| FO4 delay, mean of the edges (ns) | 0.08644 | 0.06917 | — | 0.08478 | — |

Compare point: input slew 0.0531329 ns, load 0.00356533 pF (values.toml [characterisation]). Gethra's column is read from its committed Liberty file; the kit cells on Gethra's bench from `docs/kit_bench/kit_bench__<corner>.json`, written by the same run; the kit Liberty columns from the kit's files of the same conditions, interpolated bilinearly where the point is not on the kit's table indices (the kit ss tables use other indices). FO4 is not a Liberty figure: `—`. sf and fs have no kit Liberty.

## Gethra beside the kit inverter on one bench

| Gethra / inv_1, same bench | tt | ss | independent bench, tt | off by |
|---|---|---|---|---|
| cell_rise at the compare point | 0.824 | 0.837 | 0.82 | +0.5% |
| cell_fall at the compare point | 0.892 | 0.923 | 0.89 | +0.2% |
| FO4 delay, mean of the edges | 1.236 | 1.224 | 1.15 | +7.5% |
| input capacitance A | 1.505 | 1.490 | 1.50 | +0.4% |
| supply energy per cycle (with the load's C V^2) | 1.066 | 1.054 | 1.07 | -0.3% |
| internal energy per cycle (rise_power + fall_power) | 1.196 | 1.146 | — | — |

The independent bench's "energy per cycle" is the energy drawn from the supply per input cycle
with the load's C V^2 included (the supply energy row); Gethra's internal energy alone (the Liberty
convention, rise_power + fall_power) leaves out the equal C V^2 of both cells and so shows a
larger ratio. Its FO4 bench loads each of the four copies with four more copies here (section
6.4.1, "each loaded as in a chain"); a bench that loads them otherwise gives another FO4 ratio.
Gethra's INV is faster into the compare load but slower in FO4: its input capacitance is about
1.5 times the kit cell's, because `pfet_01v8_lvt` needs L = 0.35 um where the kit cell's
`pfet_01v8_hvt` has 0.15 um (Gethra specification, section 4.4.1).

## The kit Liberty against the kit cell on Gethra's bench

Least and greatest ratio of the kit Liberty's delay to the same kit cell's delay on Gethra's
bench, over the points of Gethra's 7 x 7 grid inside the kit table's indices where the bench
delay is at least 0.01 ns (gethra/charz.toml [kit_bench_reference]):

| kit Liberty / kit cell on Gethra's bench, over the table | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| inv_1 cell_rise | 0.62 to 0.87 | 0.58 to 0.89 | 0.63 to 0.86 | — | — |
| inv_1 cell_fall | 1.03 to 1.70 | 1.18 to 2.44 | 0.22 to 1.01 | — | — |
| lpflow_clkinvkapwr_1 cell_rise | 0.60 to 0.95 | 0.61 to 1.00 | 0.72 to 0.91 | — | — |
| lpflow_clkinvkapwr_1 cell_fall | 1.08 to 2.03 | 1.12 to 1.45 | 1.00 to 1.92 | — | — |

Section 6.4.1 quotes an independent bench that found the kit Liberty 1.5 to 4.7 times off at ss
across its table; the points and the figure (delay or transition) of that bench are not known
here, so a range of this run that differs from it was not traced further.

Energy: Liberty internal energy per output edge (the kit's convention: supply energy less the
energy of the load's charge). Leakage: mean of the two input states; the states themselves are
in the Liberty file. All three cells are 3 sites (1.38 x 2.72 um). Gethra's bench extracts
capacitance only (no wire resistance) and no LOD parameters.

Not measured here: the speed penalty against an unswitched row and sleep current (Gethra
specification, section 6.3): the switched-row benches give them in `docs/power_gating.md`.
