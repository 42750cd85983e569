# Magic DRC of one cell with the kit's full deck (Gethra specification, section 7.1).
# Set before sourcing: cell, style (drc(full)). Prints GETHRA_DRC_STYLE with the style Magic reports
# in use after the check, one GETHRA_DRC_RULE line per rule that fires, with its count, then
# GETHRA_DRC_TOTAL <n>; the runner treats a missing or other style, or a missing total line, as a
# failed run.
load $cell
select top cell
drc style $style
drc check
drc catchup
puts "GETHRA_DRC_STYLE [drc list style]"
set total [drc list count total]
foreach {why boxes} [drc listall why] {
    puts "GETHRA_DRC_RULE [llength $boxes] $why"
    foreach b $boxes { puts "GETHRA_DRC_BOX $b" }
}
puts "GETHRA_DRC_TOTAL $total"
quit -noprompt
