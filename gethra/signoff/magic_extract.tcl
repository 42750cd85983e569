# Magic extraction of one cell to a SPICE netlist (Gethra specification, sections 7.2 and 7.3).
# Set before sourcing: cell, out (netlist path), style ("" for the LVS netlist, or an extraction
# style such as ngspice(hrhc) for a netlist with parasitic capacitance at that corner).
load $cell
select top cell
if {$style ne ""} { extract style $style }
extract do capacitance
extract do coupling
extract do local
extract all
ext2spice lvs
if {$style ne ""} {
    ext2spice cthresh 0
    ext2spice rthresh 0
}
ext2spice -o $out
puts "GETHRA_EXTRACT_DONE $out"
quit -noprompt
