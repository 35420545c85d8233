source [file join [file dirname [info script]] common.tcl]
sa13_load 2_tapcell.odb
source [sa13_env PDN_TCL]
sa13_save 3_pdn.odb
