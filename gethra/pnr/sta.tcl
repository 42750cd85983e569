# Static timing of the routed block at one corner with OpenSTA (Gethra specification, section 7.4).
# Called by gethra/pnr.py, which sets:
#   GETHRA_LIB      Liberty of the corner (views/lib/gethra_mt__<corner>.lib)
#   GETHRA_NETLIST  Verilog written by OpenROAD (without tap slices and rail ties)
#   GETHRA_TOP, GETHRA_SDC (clock, delays, limits, derates), GETHRA_SPEF (parasitics of the corner)
read_liberty $::env(GETHRA_LIB)
read_verilog $::env(GETHRA_NETLIST)
link_design $::env(GETHRA_TOP)
read_sdc $::env(GETHRA_SDC)
read_spef $::env(GETHRA_SPEF)
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_fanout -digits 4
puts "GETHRA-WORST-SETUP-SLACK [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "GETHRA-WORST-HOLD-SLACK [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "GETHRA-MAX-SLEW-VIOLATIONS [sta::max_slew_violation_count]"
puts "GETHRA-MAX-FANOUT-VIOLATIONS [sta::max_fanout_violation_count]"
