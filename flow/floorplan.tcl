source [file join [file dirname [info script]] common.tcl]
read_lef [sa13_env TECH_LEF]
read_lef [sa13_env RAIL_VIA_LEF]
read_lef [sa13_env SC_LEF]
sa13_read_libs
read_verilog [sa13_env VERILOG_FILE]
link_design $DESIGN
if {[sa13_env LIB_FILES " "] ne " "} { read_sdc [sa13_env SDC_FILE] }
initialize_floorplan -site [sa13_env PLACE_SITE] \
  -utilization [sa13_env CORE_UTILIZATION] -aspect_ratio [sa13_env CORE_ASPECT_RATIO 1.0] \
  -core_space [sa13_env CORE_MARGIN]
source [sa13_env MAKE_TRACKS]
report_design_area
sa13_save 1_floorplan.odb
