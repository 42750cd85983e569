# OpenSTA reads one Gethra Liberty file (Gethra specification, section 7.4); run by
# gethra.liberty.sta_check as `sta -no_init -no_splash -exit liberty_sta.tcl`.
# Environment: GETHRA_LIB (the Liberty file), GETHRA_LIBNAME, GETHRA_CELLS (space-separated);
# optional GETHRA_NETLIST, GETHRA_TOP, GETHRA_SLEW, GETHRA_LOAD: a netlist whose input port `in`
# drives one cell to output port `out`, timed at that input slew (ns) and output load (pF).
read_liberty $::env(GETHRA_LIB)
foreach cell $::env(GETHRA_CELLS) {
  report_lib_cell $::env(GETHRA_LIBNAME)/$cell
}
if {[info exists ::env(GETHRA_NETLIST)]} {
  read_verilog $::env(GETHRA_NETLIST)
  link_design $::env(GETHRA_TOP)
  set_input_transition $::env(GETHRA_SLEW) [get_ports in]
  set_load $::env(GETHRA_LOAD) [get_ports out]
  puts "GETHRA in_rise"
  report_checks -rise_from [get_ports in] -to [get_ports out] -unconstrained -digits 6
  puts "GETHRA in_fall"
  report_checks -fall_from [get_ports in] -to [get_ports out] -unconstrained -digits 6
}
puts "GETHRA done"
