source [file join [file dirname [info script]] common.tcl]
read_lef [sa13_env TECH_LEF]
read_lef [sa13_env RAIL_VIA_LEF]
read_lef [sa13_env SC_LEF]
sa13_read_libs
read_verilog [sa13_env VERILOG_FILE]
link_design $DESIGN
if {[sa13_env LIB_FILES " "] ne " "} { read_sdc [sa13_env SDC_FILE] }
# the site and the margins' units from the row template
source [file join [sa13_env PLATFORM_DIR] template.tcl]
set margin_y [expr {[sa13_env CORE_MARGIN_ROWS] * [sa13_template site.height]}]
set margin_x [expr {[sa13_env CORE_MARGIN_SITES] * [sa13_template site.width]}]
initialize_floorplan -site [sa13_template site.name] \
  -utilization [sa13_env CORE_UTILIZATION] -aspect_ratio [sa13_env CORE_ASPECT_RATIO 1.0] \
  -core_space [list $margin_y $margin_y $margin_x $margin_x]
source [sa13_env MAKE_TRACKS]
report_design_area
sa13_save 1_floorplan.odb
