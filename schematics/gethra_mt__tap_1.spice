* gethra_mt__tap_1: tap slice (Gethra specification, section 3.5). Hand-written.
* The n-well tap ties to VDD and the substrate tap to GND; VDDV, GNDV and SL pass through.
* It holds no device: netgen cannot check it alone ("no elements"); its ties are checked by the
* LVS of the row schematics/rows/gethra_drc__inv_1.spice.
.subckt gethra_mt__tap_1 VDDV GNDV VDD GND SL
.ends
