# LVS netlist of the routed block from its merged GDS with Magic (Gethra specification, 7.2, 7.4).
# Set before sourcing: gds (the merged GDS), top, out_spice. Run in an empty folder: the .ext
# files land there.
gds read $gds
load $top
select top cell
extract all
ext2spice lvs
ext2spice -o $out_spice
puts "GETHRA-SPICE-WRITTEN $out_spice"
quit -noprompt
