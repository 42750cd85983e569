# Parasitics of the routed block at one corner (Gethra specification, sections 7.4 and 7.7).
# The corner-RC pair of values.toml names the kit tech LEF of the corner (GETHRA_TECH_LEF): the
# routed DEF is read into that technology and OpenRCX takes the wire and via resistances from it
# (-lef_res). Capacitance comes from the kit's OpenRCX rules of the same corner (GETHRA_RCX_RULES,
# the file whose corner name, nom or max, is the tech LEF's). The SPEF goes to OpenSTA.
#   GETHRA_TECH_LEF, GETHRA_CELL_LEFS, GETHRA_DEF, GETHRA_RCX_RULES, GETHRA_SPEF
proc step {name} {
  puts "GETHRA-STEP $name [clock milliseconds]"
}
step read
read_lef $::env(GETHRA_TECH_LEF)
foreach lef $::env(GETHRA_CELL_LEFS) { read_lef $lef }
read_def $::env(GETHRA_DEF)
set tech [ord::get_db_tech]
foreach name {li1 met1 met2 met3 met4} {
  puts "GETHRA-LAYER-RES $name [[$tech findLayer $name] getResistance]"
}
step extract
extract_parasitics -ext_model_file $::env(GETHRA_RCX_RULES) -lef_res
write_spef $::env(GETHRA_SPEF)
step done
