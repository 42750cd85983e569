# gethra_mt__inv_1

Low-Vt inverter slice (nfet_01v8_lvt W 0.65 L 0.15, pfet_01v8_lvt W 0.97 L 0.35) on the virtual rails VDDV and GNDV; true rails VDD and GND pass over on met2, the sleep track SL passes through on met1 (Gethra specification, section 4.4).

Size 1.38 x 2.72 um (3 sites of `unithd`), area 3.7536 um^2.

| pin | use | direction | layer |
|---|---|---|---|
| A | signal | input | locali |
| Y | signal | output | locali |
| VDDV | power | inout | metal1 |
| GNDV | ground | inout | metal1 |
| VDD | power | inout | metal2 |
| GND | ground | inout | metal2 |
| SL | signal | input | metal1 |
| VPB | power | inout | nwell |
| VNB | ground | inout | pwell |

Figures at the compare point, read from the committed Liberty files (made by `make lib` from the extracted netlist; datasheet written by `python3 -m gethra.datasheet` at commit eaa6553):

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
