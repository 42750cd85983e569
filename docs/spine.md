# Spine report: gethra_mt__inv_1 beside sky130_fd_sc_hd__inv_1

Made by `python3 -m gethra.datasheet` at commit eaa6553, from `views/lib/gethra_mt__tt.lib`, `views/lib/gethra_mt__ss.lib` (written by `make lib`: `python3 -m gethra.charz lib`, ngspice on the Magic extraction with parasitic capacitance at each corner's style, tt `ngspice()` and ss `ngspice(hrhc)`) and from the kit Liberty files `sky130_fd_sc_hd__tt_025C_1v80.lib`, `sky130_fd_sc_hd__ss_100C_1v60.lib` under `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/`.

| figure | Gethra tt | sky130_fd_sc_hd__inv_1 tt | Gethra ss | sky130_fd_sc_hd__inv_1 ss |
|---|---|---|---|---|
| area (um^2) | 3.7536 | 3.7536 | 3.7536 | 3.7536 |
| cell_rise (ns) | 0.055472 | 0.056633 | 0.073807 | 0.076659 |
| cell_fall (ns) | 0.035322 | 0.041052 | 0.049728 | 0.064735 |
| rise_transition (ns) | 0.050683 | 0.040418 | 0.070669 | 0.062 |
| fall_transition (ns) | 0.022321 | 0.025354 | 0.02894 | 0.043546 |
| rise_power (pJ) | 0.016438 | 0.012541 | 0.013415 | 0.010517 |
| fall_power (pJ) | -0.0093233 | -0.0071223 | -0.0072314 | -0.0054025 |
| input capacitance A (pF) | 0.0036448 | 0.002302 | 0.0037308 | 0.00224 |
| cell_leakage_power (nW) | 2.6717 | 0.0053267 | 7.8882 | 4.0264 |

Compare point: input slew 0.0531329 ns, load 0.00356533 pF (values.toml [characterisation]); kit values are read from the kit Liberty of the same conditions and interpolated bilinearly where the point is not on the kit's table indices (the kit ss tables use other indices).

Energy: Liberty internal energy per output edge (the kit's convention: supply energy less the
energy of the load's charge). Leakage: mean of the two input states, the states themselves are
in the Liberty file. Both cells are 3 sites (1.38 x 2.72 um).

The two columns come from different benches: Gethra's from its own ngspice runs on an
extraction with capacitance only (no wire resistance), the kit's from the kit's own
characterisation. An ngspice bench of this kind was seen 12 to 33 % off the kit Liberty on kit
cells (the tool facts measured on this kind of machine), so a smaller difference says little.

Not measured here: the kit cell on Gethra's own bench from a Magic extraction of its layout
(Gethra specification, section 6.4, second column), the speed penalty against an unswitched row
and sleep current; these stay on the unmet list. The Gethra pFET is pfet_01v8_lvt at its
0.35 um minimum length, where the kit cell uses pfet_01v8_hvt at 0.15 um.
