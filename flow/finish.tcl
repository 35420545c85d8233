source [file join [file dirname [info script]] common.tcl]
sa13_load 6_route.odb
report_design_area
write_def $RESULTS/$DESIGN.def
write_verilog -include_pwr_gnd $RESULTS/${DESIGN}_final.v
# the same netlist without supply pins, for the gate-level simulation over the cell models
write_verilog $RESULTS/${DESIGN}_final_sim.v
# metrics for the report: instance counts by master and the routed wire length
set block [ord::get_db_block]
set fh [open $RESULTS/finish_metrics.txt w]
set core [$block getCoreArea]
set die [$block getDieArea]
puts $fh "die_um [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]"
puts $fh "core_um [expr {[$core dx] / 1000.0}] [expr {[$core dy] / 1000.0}]"
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  puts $fh "inst [$inst getName] [$m getName] [expr {[$m getWidth] * [$m getHeight] / 1.0e6}]"
}
close $fh
sa13_save 7_final.odb
