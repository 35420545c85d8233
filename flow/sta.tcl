# Static timing of the placed-and-routed block with our Liberty at one corner.
# LIB_FILES holds that corner's Liberty; wire parasitics estimated from placement (setRC.tcl).
source [file join [file dirname [info script]] common.tcl]
sa13_load 7_final.odb
source [sa13_env SET_RC_TCL]
estimate_parasitics -placement
set corner [sa13_env STA_CORNER]
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins fanout} -digits 3
report_checks -path_delay min -digits 3
puts "sa13: worst setup"
report_worst_slack -max -digits 3
report_tns -digits 3
puts "sa13: limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators
# hold, the register-to-register paths when the block has registers, and what STA could not
# time; sa13/block.py reads each part after its "sa13:" line
puts "sa13: worst hold"
report_worst_slack -min -digits 3
puts "sa13: registers [llength [all_registers]]"
if {[llength [all_registers]] > 0} {
  puts "sa13: register to register setup"
  report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -format full_clock_expanded -digits 3
  puts "sa13: register to register hold"
  report_checks -path_delay min -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -format full_clock_expanded -digits 3
  # no clock tree: the clock is a routed net; its skew between the flops, from the same estimate
  puts "sa13: clock skew"
  report_clock_skew -setup -digits 3
  report_clock_skew -hold -digits 3
}
puts "sa13: check_setup"
check_setup -verbose
puts "sa13: end"
