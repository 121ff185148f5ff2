# repair_design on a case of tests/cases/repair (BELT_TOP) at every corner Liberty at once (run by
# belt/block.py repair_case, which sets the env, for `belt repair` and tests/test_repair.py): place,
# estimate wire RC, report slew/cap/fan-out violators, repair_design, legalize, report again.
# Result lines start with BELT_.
# Inputs: BELT_TOP BELT_TLEF BELT_LEF BELT_LIBS BELT_VERILOG BELT_SDC BELT_TRACKS BELT_RC
#         BELT_SITE BELT_ROW (the library's site and row height: the core is 13 rows, 2 rows in)
set_thread_count 1
read_lef $::env(BELT_TLEF)
read_lef $::env(BELT_LEF)
set corners {}
foreach lib $::env(BELT_LIBS) { lappend corners c[llength $corners] }
define_corners {*}$corners
foreach lib $::env(BELT_LIBS) c $corners { read_liberty -corner $c $lib }
read_verilog $::env(BELT_VERILOG)
link_design $::env(BELT_TOP)
read_sdc $::env(BELT_SDC)

set r $::env(BELT_ROW)
initialize_floorplan -site $::env(BELT_SITE) -die_area {0 0 100 100} \
  -core_area [list 6.9 [expr {2 * $r}] 93.38 [expr {min(2 * $r + 14.5 * 5.44, 100 - 2 * $r)}]]
source $::env(BELT_TRACKS)
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
source $::env(BELT_RC)
estimate_parasitics -placement

proc check {tag} {   ;# every violator (none printed when clean), then the worst pin of each check
  puts "BELT_${tag}_BEGIN"
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "BELT_${tag}_WORST"
  report_check_types -max_slew -max_capacitance -max_fanout
  puts "BELT_${tag}_END"
}
check BEFORE
puts "BELT_INSTS_BEFORE [llength [get_cells *]]"
repair_design -slew_margin 10 -cap_margin 10   ;# aim 10 % inside the limits: legalizing moves cells
detailed_placement
check_placement
estimate_parasitics -placement
check AFTER
puts "BELT_INSTS_AFTER [llength [get_cells *]]"
foreach c [get_cells *] {
  puts "BELT_INST [get_name $c] [get_property [get_lib_cells -of_objects $c] name]"
}
puts "BELT_DONE"
