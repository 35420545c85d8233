# Power grid: Metal1 followpins on the cells' rails (the template's rail width), Metal4
# vertical and Metal5 horizontal straps above, stacked vias Metal1 -> Metal4 -> Metal5.
# Strap width, spacing and pitch (in rows of the template) come from platform/sa13/config.mk (a
# block's config.mk may override them); nothing here has a default of its own.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# power pins for the block: on the Metal5 straps
define_pdn_grid -name core -voltage_domains CORE -pins {Metal5}
source [file join [file dirname [info script]] template.tcl]
# sa13_env (flow/common.tcl) stops the step when a value is not set
set row_h [sa13_template site.height]
# (on the 1 nm grid: 6 x 3.36 is 20.159999... in floating point)
set m4_pitch [expr {round([sa13_env PDN_M4_PITCH_ROWS] * $row_h * 1000) / 1000.0}]
set m5_pitch [expr {round([sa13_env PDN_M5_PITCH_ROWS] * $row_h * 1000) / 1000.0}]
set strap_w [sa13_env PDN_STRAP_WIDTH]
set strap_s [sa13_env PDN_STRAP_SPACING]
add_pdn_stripe -grid core -layer Metal1 -width [sa13_template rail.width] -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_w -spacing $strap_s -pitch $m4_pitch -offset [expr {$m4_pitch / 4.0}]
add_pdn_stripe -grid core -layer Metal5 -width $strap_w -spacing $strap_s -pitch $m5_pitch -offset [expr {$m5_pitch / 4.0}]
# Metal1 -> Metal3 through the rail vias of platform/sa13/rail_vias.lef (read by flow/common.tcl)
add_pdn_connect -grid core -layers {Metal1 Metal4} -fixed_vias {sa13_rail_via1 sa13_rail_via2}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen
