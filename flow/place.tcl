source [file join [file dirname [info script]] common.tcl]
sa13_load 3_pdn.odb
set dens [sa13_env PLACE_DENSITY]
# place the cells without IOs, put the pins next to their cells, then place again
global_placement -skip_io -density $dens
place_pins -hor_layers [sa13_env IO_PLACER_H] -ver_layers [sa13_env IO_PLACER_V] \
  -min_distance 0.96
global_placement -density $dens
detailed_placement
optimize_mirroring
check_placement -verbose
sa13_save 4_place.odb
