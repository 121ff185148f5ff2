# BELT block place and route (direct OpenROAD Tcl; run by belt/block.py, which sets the env).
# Inputs: BELT_TLEF BELT_LEF BELT_LIBS BELT_VERILOG BELT_SDC BELT_TOP BELT_SITE BELT_TRACKS BELT_THREADS
#         BELT_UTIL BELT_TAP BELT_TAP_DIST BELT_FILLERS BELT_RCX BELT_OUT BELT_SETRC
#         BELT_CTS_ROOT BELT_CTS_BUFS (clock tree synthesis when Liberty is read and port clk exists)
# Every result line starts with BELT_ and is parsed by belt/block.py.
proc step {name} {
  puts "BELT_STEP $name [clock milliseconds]"
}
source [file join [file dirname [info script]] route.tcl]
set_thread_count $::env(BELT_THREADS)
step read
read_lef $::env(BELT_TLEF)
read_lef $::env(BELT_LEF)
foreach lib $::env(BELT_LIBS) { read_liberty $lib }
read_verilog $::env(BELT_VERILOG)
link_design $::env(BELT_TOP)
if {$::env(BELT_LIBS) ne ""} { read_sdc $::env(BELT_SDC) }

step floorplan
initialize_floorplan -site $::env(BELT_SITE) -utilization $::env(BELT_UTIL) -aspect_ratio 1 -core_space 6.8
source $::env(BELT_TRACKS)

step tapcell
tapcell -distance $::env(BELT_TAP_DIST) -tapcell_master $::env(BELT_TAP) -endcap_master $::env(BELT_TAP)

step pdn
source [file join [file dirname [info script]] pdn.tcl]

step place
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
check_placement

if {$::env(BELT_LIBS) ne "" && [llength [get_ports -quiet clk]]} {
  step cts
  source $::env(BELT_SETRC)
  clock_tree_synthesis -root_buf $::env(BELT_CTS_ROOT) -buf_list $::env(BELT_CTS_BUFS) \
    -sink_clustering_enable
  set_propagated_clock [all_clocks]
  detailed_placement
  check_placement
}
filler_placement $::env(BELT_FILLERS)
check_placement
global_connect   ;# the fillers (decaps) placed just now

route_and_write
write_db $::env(BELT_OUT)/$::env(BELT_TOP).odb
step done
