* gethra_mt__railtie_1: rail-tie end cell (Gethra specification, section 4.3). Hand-written.
* Ties VDDV to VDD and GNDV to GND so that a row runs unswitched; SL passes through.
.subckt gethra_mt__railtie_1 VDDV GNDV VDD GND SL
.ends
