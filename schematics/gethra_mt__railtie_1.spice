* gethra_mt__railtie_1: rail-tie end cell (Gethra specification, section 4.3). Hand-written.
* Ties VDDV to VDD and GNDV to GND so that a row runs unswitched, and ties SL to GND (the slice
* template says why). It holds no device: netgen cannot check it alone ("no elements"); its ties
* are checked by the LVS of the row schematics/rows/gethra_drc__inv_1.spice.
.subckt gethra_mt__railtie_1 VDDV GNDV VDD GND SL
.ends
