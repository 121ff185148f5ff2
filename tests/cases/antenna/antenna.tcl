# Antenna case for tests/test_antenna.py (OpenROAD). Environment:
#   BELT_TLEF  tech LEF (sky130hd: holds the antenna ratios), BELT_LEF  our cell LEF,
#   BELT_WIRE  um from the left edge (input pin `a`) to the inv_1 (the wire into its A pin),
#   BELT_ANTENNA_DIODE  if set: repair_antennas with this diode master after global routing.
#   BELT_SITE, BELT_ROW  the library's site and row height (16 or 18 tracks);
#   BELT_TOPV  antenna_top.v (16 tracks) or antenna_top_18t.v.
# Signal routing on met1 and met2 only; the row is one site high, so the route from `a` to
# u1/A is one long met1 run. Prints BELT_* lines for the test to parse.
read_lef $::env(BELT_TLEF)
read_lef $::env(BELT_LEF)
read_verilog [file join [file dirname [info script]] $::env(BELT_TOPV)]
link_design antenna_top
set L $::env(BELT_WIRE)
set site 0.46
set row $::env(BELT_ROW)
set x0 [expr {10 * $site}]
set w [expr {$x0 + $site * ceil(($L + 10.0) / $site)}]
initialize_floorplan -site $::env(BELT_SITE) -die_area "0 0 [expr {$w + $x0}] [expr {3 * $row}]" \
  -core_area "$x0 $row $w [expr {2 * $row}]"
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
place_inst -name u1 -location "[expr {$x0 + $site * round($L / $site)}] $row" -status PLACED
set_io_pin_constraint -pin_names a -region left:*
set_io_pin_constraint -pin_names y -region right:*
place_pins -hor_layers met1 -ver_layers met2
set_routing_layers -signal met1-met2
global_route
if {[info exists ::env(BELT_ANTENNA_DIODE)]} {
  repair_antennas $::env(BELT_ANTENNA_DIODE) -iterations 5
  check_placement
}
detailed_route -droute_end_iter 16
puts "BELT_DRVS [detailed_route_num_drvs]"
foreach i [[ord::get_db_block] getInsts] {
  foreach it [$i getITerms] {
    if {[$it getNet] ne "NULL"} {
      puts "BELT_INST [$i getName] [[$i getMaster] getName] [[$it getMTerm] getName] [[$it getNet] getName]"
    }
  }
}
check_antennas -verbose
puts "BELT_ANTENNA [ant::antenna_violation_count]"
