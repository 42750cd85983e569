# Magic extraction of kit standard cells from the kit GDS, at one extraction style (Gethra
# specification, section 6.4: the kit cell on Gethra's bench, extracted at run time, never committed).
# Set before sourcing: gds (the kit GDS), cells (a list of cell names), style (e.g. ngspice(hrhc)).
# Each cell's netlist is written to <cell>.spice in the working folder.
gds readonly true
gds read $gds
foreach cell $cells {
    load $cell
    select top cell
    extract style $style
    extract do capacitance
    extract do coupling
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $cell.spice
    puts "GETHRA_KIT_EXTRACTED $cell"
}
puts "GETHRA_EXTRACT_DONE"
quit -noprompt
