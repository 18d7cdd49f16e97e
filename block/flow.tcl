# voted_adder4 place and route: OpenROAD from the synthesised netlist to the routed odb and DEF
#
# Read from the environment (the Makefile's block target sets them):
#   TECH_LEF      the kit's sky130_fd_sc_hd technology LEF, read in place
#   SITE_LEF      the thick12 site LEF
#   CELL_LEFS     the row cells' LEF files, separated by spaces
#   NETLIST       the netlist that Yosys wrote
#   TAP_DISTANCE  tapcell's distance in um, from python3 -m thickcell.tapdistance
#   UTILIZATION   core utilisation in percent
#   THREADS       threads for placement and routing
#   OUT           folder for voted_adder4.odb, .def, the routed netlist and the report
#
# The flow's tie step is in synthesis: Yosys maps each bit of the block identifier to a TIEHI
# or TIELO of its own, so nothing is left for OpenROAD to tie.

foreach name {TECH_LEF SITE_LEF CELL_LEFS NETLIST TAP_DISTANCE UTILIZATION THREADS OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "flow.tcl: $name is not set"
    exit 1
  }
}
set out $::env(OUT)
set site_width 0.48
set row_height 4.44
set track_pitch 0.37
set_thread_count $::env(THREADS)

# read the technology, the site and the cells, then the netlist
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog $::env(NETLIST)
link_design voted_adder4

# floorplan on the thick12 site, the core's corner on the site and track grid
set core_space [expr {10 * $site_width}]
initialize_floorplan -site thick12 -utilization $::env(UTILIZATION) -aspect_ratio 1.0 \
  -core_space [list $row_height $row_height $core_space $core_space]

# the project's tracks: li1, met1 and met2 on the 0.48 um by 0.37 um grid, met3 and met4 as the kit's
make_tracks li1 -x_offset 0.24 -x_pitch $site_width -y_offset 0.185 -y_pitch $track_pitch
make_tracks met1 -x_offset 0.24 -x_pitch $site_width -y_offset 0.185 -y_pitch $track_pitch
make_tracks met2 -x_offset 0.24 -x_pitch $site_width -y_offset 0.185 -y_pitch $track_pitch
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92

# taps at the distance that the latch-up reach allows, as tapcell's checkerboard
tapcell -distance $::env(TAP_DISTANCE) -tapcell_master TAP

# keep every cell wider than the gap between two TAPs of the first or last row out of those
# rows, where tapcell puts a TAP at every tap distance; a lower utilisation would only make
# placement pass or fail by chance
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set gap [expr {round($::env(TAP_DISTANCE) * $dbu) - [[[ord::get_db] findMaster TAP] getWidth]}]
set widest ""
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] ne "TAP" && [$master getWidth] > $gap} {
    lappend widest [$master getName]
  }
}
set rows [lsort -integer -index 1 [lmap row [$block getRows] {list $row [[$row getBBox] yMin]}]]
proc block_between_taps {block row dbu} {
  # blockages over every stretch of the row between its TAPs and its ends, so that the TAPs stay in the row
  set box [$row getBBox]
  set edges [list [$box xMin]]
  foreach inst [$block getInsts] {
    set place [$inst getBBox]
    if {[[$inst getMaster] getName] eq "TAP" && [$place yMin] == [$box yMin]} {
      lappend edges [$place xMin] [$place xMax]
    }
  }
  lappend edges [$box xMax]
  set edges [lsort -integer $edges]
  foreach {start end} $edges {
    if {$end > $start} {
      create_blockage -region [list [expr {$start / double($dbu)}] [expr {[$box yMin] / double($dbu)}] \
        [expr {$end / double($dbu)}] [expr {[$box yMax] / double($dbu)}]]
    }
  }
}
if {[llength $widest] > 0} {
  foreach entry [list [lindex $rows 0] [lindex $rows end]] {
    block_between_taps $block [lindex $entry 0] $dbu
  }
  puts "flow.tcl: first and last rows blocked for [lsort -unique $widest], wider than [expr {$gap / double($dbu)}] um"
}

# power: met1 follow-pin rails on the cells' rails, a met4 grid over them, pins on met4
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.6 -offset 6.9
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# pins on met2 and met3 around the core
place_pins -hor_layers met3 -ver_layers met2

# place, legalise and fill the rows, four sites at a time where they fit
set_routing_layers -signal met1-met4
global_placement -density [expr {$::env(UTILIZATION) / 100.0 + 0.1}]
detailed_placement
filler_placement {FILL_4 FILL_1}
check_placement -verbose

# route on met1 to met4
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1
check_placement

# stop on any violation that the router left: it writes its report empty when there is none
if {![file exists $out/route_drc.rpt] || [file size $out/route_drc.rpt] > 0} {
  puts stderr "flow.tcl: detailed routing left violations, or wrote no report; see $out/route_drc.rpt"
  exit 1
}

# write the database, the DEF, the routed netlist and a short report
write_db $out/voted_adder4.odb
write_def $out/voted_adder4.def
write_verilog $out/voted_adder4.routed.v
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set report [open $out/voted_adder4.txt w]
puts $report "# voted_adder4: written by block/flow.tcl"
puts $report [format "core %.2f x %.2f um, %.1f um2" [expr {[$core dx] / double($dbu)}] \
  [expr {[$core dy] / double($dbu)}] [expr {[$core dx] * double([$core dy]) / $dbu / $dbu}]]
puts $report "tap distance $::env(TAP_DISTANCE) um, utilisation target $::env(UTILIZATION) %"
foreach master [lsort [dict keys $counts]] {
  puts $report "$master [dict get $counts $master]"
}
close $report
report_design_area
