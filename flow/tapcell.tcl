source [file join [file dirname [info script]] common.tcl]
sa13_load 1_floorplan.odb
source [sa13_env TAPCELL_TCL]
sa13_save 2_tapcell.odb
