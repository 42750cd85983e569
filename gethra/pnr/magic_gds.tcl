# Merged GDS of the routed block with Magic (Gethra specification, section 7.4).
# Set before sourcing: tech_lef (kit tech LEF, read first so that Magic knows the routing layers
# and vias of the DEF), cell_gds (the cells' own GDS files), def, top, out_gds.
# The cells' GDS is kept as read (gds readonly): the merged GDS holds the cells as drawn and the
# routing from the DEF.
lef read $tech_lef
gds readonly true
gds rescale false
foreach f $cell_gds { gds read $f }
def read $def
load $top
gds write $out_gds
puts "GETHRA-GDS-WRITTEN $out_gds"
quit -noprompt
