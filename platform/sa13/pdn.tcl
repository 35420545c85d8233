# Power grid: Metal1 followpins on the cells' rails (the template's rail width), Metal4
# vertical and Metal5 horizontal straps above, stacked vias Metal1 -> Metal4 -> Metal5.
# Straps and pitches come from the environment (block config) with defaults for small blocks
# (20.16 = 6 rows, as config.mk; strap width and spacing 1.20 are the platform's choice).
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

proc sa13_env {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}
set m4_pitch [sa13_env PDN_M4_PITCH 20.16]
set m5_pitch [sa13_env PDN_M5_PITCH 20.16]
# power pins for the block: on the Metal5 straps
define_pdn_grid -name core -voltage_domains CORE -pins {Metal5}
source [file join [file dirname [info script]] template.tcl]
add_pdn_stripe -grid core -layer Metal1 -width [sa13_template rail.width] -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -spacing 1.20 -pitch $m4_pitch -offset [expr {$m4_pitch / 4.0}]
add_pdn_stripe -grid core -layer Metal5 -width 1.20 -spacing 1.20 -pitch $m5_pitch -offset [expr {$m5_pitch / 4.0}]
# Metal1 -> Metal3 through the rail vias of platform/sa13/rail_vias.lef (read by flow/common.tcl)
add_pdn_connect -grid core -layers {Metal1 Metal4} -fixed_vias {sa13_rail_via1 sa13_rail_via2}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen
