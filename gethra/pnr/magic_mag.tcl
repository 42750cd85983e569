# Reads the merged GDS of the routed block and writes it as .mag files into the current folder,
# for the Magic DRC runner of gethra/signoff/drc.py (Gethra specification, section 7.1).
# Set before sourcing: gds, top.
gds read $gds
load $top
writeall force
puts "GETHRA-MAG-WRITTEN $top"
quit -noprompt
