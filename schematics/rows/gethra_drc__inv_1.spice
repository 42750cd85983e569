* Row gethra_drc__inv_1: rail tie, tap, gethra_mt__inv_1, tap, rail tie (Gethra specification,
* sections 3.5, 4.3 and 7.2). Hand-written from the row's intent: the rail ties make VDDV = VDD,
* GNDV = GND and tie SL to GND; the taps put the n-well (VPB) on VDD and the substrate (VNB) on GND.
* The INV is instantiated by position, so its .subckt port order is checked here too.
.include ../gethra_mt__inv_1.spice
.subckt gethra_drc__inv_1 A Y VDD GND
XI A Y VDD GND VDD GND GND VDD GND gethra_mt__inv_1
.ends
