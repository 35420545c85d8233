# Static timing of the placed-and-routed block with our Liberty at one corner.
# LIB_FILES holds that corner's Liberty; wire parasitics estimated from placement (setRC.tcl).
source [file join [file dirname [info script]] common.tcl]
sa13_load 7_final.odb
source [sa13_env SET_RC_TCL]
estimate_parasitics -placement
set corner [sa13_env STA_CORNER]
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins fanout} -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_tns -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
