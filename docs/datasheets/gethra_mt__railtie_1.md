# gethra_mt__railtie_1

Rail-tie end cell: ties VDDV to VDD and GNDV to GND so that its row runs unswitched, and ties SL to GND (Gethra specification, section 4.3).

Size 0.46 x 2.72 um (1 sites of `unithd`), area 1.2512 um^2.

| pin | use | direction | layer |
|---|---|---|---|
| VDDV | power | inout | metal1 |
| GNDV | ground | inout | metal1 |
| VDD | power | inout | metal2 |
| GND | ground | inout | metal2 |
| SL | signal | input | metal1 |

No logic: the Liberty files carry its area and power pins only. Its ties are checked by the LVS of the row `gethra_drc__inv_1` (rail tie, tap, INV, tap, rail tie) and by the stated DC test of that row on its extracted netlist (gethra/signoff/pexsim.toml).
