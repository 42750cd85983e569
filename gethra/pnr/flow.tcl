# Place and route the block gethra_spine with plain OpenROAD commands (Gethra specification, 7.4).
# Called by gethra/pnr.py, which sets the environment variables read here:
#   GETHRA_TECH_LEF   kit tech LEF of the routing corner
#   GETHRA_CELL_LEFS  the cells' LEF files (space separated)
#   GETHRA_LIB        Liberty file of the routing corner
#   GETHRA_VERILOG    block netlist source;  GETHRA_SDC  block SDC;  GETHRA_TOP  top module
#   GETHRA_ROWS, GETHRA_SITES, GETHRA_MARGIN_SITES, GETHRA_MARGIN_ROWS, GETHRA_TAP_DISTANCE
#   GETHRA_INV, GETHRA_TAP, GETHRA_ENDCAP   cell names;  GETHRA_OUT  output folder
#   GETHRA_THREADS    threads for the router
#   GETHRA_RAIL_LAYER, GETHRA_RAIL_WIDTH   layer and width of the true rails (template.toml)
proc step {name} {
  puts "GETHRA-STEP $name [clock milliseconds]"
}
set out $::env(GETHRA_OUT)

step read
read_lef $::env(GETHRA_TECH_LEF)
foreach lef $::env(GETHRA_CELL_LEFS) { read_lef $lef }
read_liberty $::env(GETHRA_LIB)
read_verilog $::env(GETHRA_VERILOG)
link_design $::env(GETHRA_TOP)
read_sdc $::env(GETHRA_SDC)

step floorplan
proc find_site {name} {
  foreach lib [[ord::get_db] getLibs] {
    set site [$lib findSite $name]
    if {$site ne "NULL"} { return $site }
  }
  error "site $name is in no LEF that was read"
}
set site [find_site unithd]
set sw [ord::dbu_to_microns [$site getWidth]]
set sh [ord::dbu_to_microns [$site getHeight]]
set mx [expr {$::env(GETHRA_MARGIN_SITES) * $sw}]
set my [expr {$::env(GETHRA_MARGIN_ROWS) * $sh}]
set cw [expr {$::env(GETHRA_SITES) * $sw}]
set ch [expr {$::env(GETHRA_ROWS) * $sh}]
initialize_floorplan -site unithd \
  -die_area [list 0 0 [expr {$cw + 2 * $mx}] [expr {$ch + 2 * $my}]] \
  -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]
make_tracks
tapcell -distance $::env(GETHRA_TAP_DISTANCE) \
  -tapcell_master $::env(GETHRA_TAP) -endcap_master $::env(GETHRA_ENDCAP)

# Rails: every row is unswitched (rail ties at both ends), so its virtual rails are the true
# rails: VDDV is VDD and GNDV is GND. The rail tie also ties the sleep track SL to GND (SL = 0:
# awake). The bodies: VPB (n-well) to VDD, VNB (substrate) to GND. No pdngen: the rails are drawn
# by the cells and joined by abutment.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VDD -pin_pattern {^VDDV$} -power
add_global_connection -net VDD -pin_pattern {^VPB$} -power
add_global_connection -net GND -pin_pattern {^GND$} -ground
add_global_connection -net GND -pin_pattern {^GNDV$} -ground
add_global_connection -net GND -pin_pattern {^VNB$} -ground
add_global_connection -net GND -pin_pattern {^SL$} -ground
global_connect

# Signal pins on met3 at the left and right die edges: met3 runs over the met2 rails.
place_pins -hor_layers met3 -ver_layers met2 -exclude top:* -exclude bottom:* \
  -corner_avoidance 0 -min_distance 0.68

step place
global_placement -density 0.6
detailed_placement
# Fill the gaps with tap slices, so that every rail and the SL track run the full row.
filler_placement $::env(GETHRA_TAP)
global_connect
check_placement -verbose

# Block pins for VDD and GND on their true rails over the first site of the first row, so that
# the DEF, the merged GDS and the netlists name them.
proc rail_pin {name y length} {
  set block [ord::get_db_block]
  set net [$block findNet $name]
  set bterm [odb::dbBTerm_create $net $name]
  $bterm setIoType INOUT
  $bterm setSigType [$net getSigType]
  set bpin [odb::dbBPin_create $bterm]
  set layer [[ord::get_db_tech] findLayer $::env(GETHRA_RAIL_LAYER)]
  set x0 [[$block getCoreArea] xMin]
  set hw [expr {[ord::microns_to_dbu $::env(GETHRA_RAIL_WIDTH)] / 2}]
  odb::dbBox_create $bpin $layer $x0 [expr {$y - $hw}] [expr {$x0 + $length}] [expr {$y + $hw}]
  $bpin setPlacementStatus FIRM
}
set core [[ord::get_db_block] getCoreArea]
rail_pin GND [$core yMin] [$site getWidth]
rail_pin VDD [expr {[$core yMin] + [$site getHeight]}] [$site getWidth]

step route
set_thread_count $::env(GETHRA_THREADS)
set_routing_layers -signal li1-met4
global_route
detailed_route -output_drc $out/route_drc.rpt
puts "GETHRA-DRT-VIOLATIONS [detailed_route_num_drvs]"

step write
check_placement -verbose
write_def $out/$::env(GETHRA_TOP).def
write_db $out/$::env(GETHRA_TOP).odb
write_verilog -include_pwr_gnd $out/$::env(GETHRA_TOP).lvs.v
write_verilog -remove_cells [list $::env(GETHRA_TAP) $::env(GETHRA_ENDCAP)] $out/$::env(GETHRA_TOP).v
step done
