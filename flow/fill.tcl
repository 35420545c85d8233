source [file join [file dirname [info script]] common.tcl]
sa13_load 4_place.odb
# decaps and fillers before routing, so that the router sees their Metal1
filler_placement [sa13_env FILL_CELLS]
check_placement -verbose
report_design_area
sa13_save 5_fill.odb
