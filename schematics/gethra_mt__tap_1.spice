* gethra_mt__tap_1: tap slice (Gethra specification, section 3.5). Hand-written.
* The n-well tap ties to VDD and the substrate tap to GND; VDDV, GNDV and SL pass through.
* It holds no device: LVS compares its ports and nets.
.subckt gethra_mt__tap_1 VDDV GNDV VDD GND SL
.ends
