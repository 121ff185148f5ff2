# netgen setup for blocks of sky130_belt_sc_16t and _18t: the kit's rules, then the same rules for our
# physical cells (the kit's fill/tap/decap regexes only match sky130_fd_sc_* names).
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
# Tap and fill cells hold no devices (Magic drops them from the extracted netlist): ignore them.
# Decaps (all pins on the supplies) may be merged in parallel, as the kit does for its decaps.
foreach {circ cells} [list -circuit1 $cells1 -circuit2 $cells2] {
  foreach cell $cells {
    if {[regexp {^sky130_belt_sc_1[68]t__(tap|fill_[0-9]+)$} $cell]} {
      ignore class "$circ $cell"
    }
    if {[regexp {^sky130_belt_sc_1[68]t__decap_[0-9]+$} $cell]} {
      property "$circ $cell" parallel enable
    }
  }
}
