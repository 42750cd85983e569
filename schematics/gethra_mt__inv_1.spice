* gethra_mt__inv_1: low-Vt inverter slice on the virtual rails (Gethra specification, section 4.4).
* Hand-written from the cell's intent, not from its layout.
* Ports: A Y, virtual rails VDDV GNDV, true rails VDD GND (pass over on met2), sleep track SL
* (passes through on met1), bodies VPB (n-well, tied to VDD by tap slices) and VNB (substrate, to GND).
.subckt gethra_mt__inv_1 A Y VDDV GNDV VDD GND SL VPB VNB
XMP Y A VDDV VPB sky130_fd_pr__pfet_01v8_lvt w=0.97 l=0.35
XMN Y A GNDV VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
.ends
