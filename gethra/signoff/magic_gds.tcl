# Magic reads each .mag and writes its own GDS of it (Gethra specification, section 2.3: the two
# writers must agree). Set before sourcing: cells (a list), outdir.
foreach c $cells {
    load $c
    select top cell
    gds write [file join $outdir $c.gds]
    puts "GETHRA_GDS_WRITTEN $c"
}
quit -noprompt
