# Routing, parasitics and the result lines of a placed block (sourced by pnr.tcl and
# tests/cases/cts/flow.tcl). Environment: BELT_RCX BELT_OUT BELT_TOP; every result line starts
# with BELT_ and is parsed by belt/block.py and belt/cts.py.
proc route_and_write {} {
  step global_route
  # Signals on met1-met3 (met4/met5 carry the PDN straps): with met4 allowed, OpenROAD 26Q2's
  # detailed router left a 0.19 um2 met3 piece between a via2 and a via3 0.23 um apart
  # (met3.6 < 0.24 um2: Magic 5, KLayout 1 in the 16-track block) and reported 0 violations.
  set_routing_layers -signal met1-met3
  global_route -congestion_iterations 30

  step detailed_route
  detailed_route -output_drc $::env(BELT_OUT)/drt.rpt -droute_end_iter 64
  puts "BELT_DRVS [detailed_route_num_drvs]"

  step parasitics
  extract_parasitics -ext_model_file $::env(BELT_RCX)
  write_spef $::env(BELT_OUT)/$::env(BELT_TOP).spef

  step write
  set block [ord::get_db_block]
  set die [$block getDieArea]
  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  puts "BELT_DIE [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]"
  puts "BELT_CORE [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]"
  foreach n [$block getNets] {
    if {[$n getSigType] eq "SIGNAL" && [$n getWire] eq "NULL"} { puts "BELT_UNROUTED [$n getName]" }
  }
  foreach i [$block getInsts] {
    set m [$i getMaster]
    set b [$i getBBox]
    puts "BELT_INST [$i getName] [$m getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
  }
  puts "BELT_DBU $dbu"
  write_def $::env(BELT_OUT)/$::env(BELT_TOP).def
  write_verilog -include_pwr_gnd $::env(BELT_OUT)/$::env(BELT_TOP).pwr.v
  write_verilog $::env(BELT_OUT)/$::env(BELT_TOP).routed.v
}
