source [file join [file dirname [info script]] common.tcl]
if {[sa13_clocked]} { sa13_load_corners 3_pdn.odb } else { sa13_load 3_pdn.odb }
set dens [sa13_env PLACE_DENSITY]
# place the cells without IOs, put the pins next to their cells, then place again
global_placement -skip_io -density $dens
place_pins -hor_layers [sa13_env IO_PLACER_H] -ver_layers [sa13_env IO_PLACER_V] \
  -min_distance 0.96
global_placement -density $dens
detailed_placement
if {[sa13_clocked]} {
  # Hold: the inputs change at the clock edge (input delay 0, docs/spec.json) while the clock
  # reaches the flops through its routed net, and a flop holds D for a while after its clock
  # edge; our buffers lengthen the short paths until hold is met at typ and slow (wire RC from
  # the placement, as the STA step estimates it).
  source [sa13_env SET_RC_TCL]
  estimate_parasitics -placement
  repair_timing -setup -hold -verbose
  puts "sa13: hold buffers [llength [get_cells -quiet hold*]]"
  detailed_placement
}
optimize_mirroring
check_placement -verbose
sa13_save 4_place.odb
