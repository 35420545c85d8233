# Well taps: sa13_tap so that no device is farther than LU.a/LU.b (20 um) from a tie.
# The template's tap_distance is the tap-to-tap pitch in one row.  OpenROAD's
# `tapcell -distance d` places taps 2*d apart in a row, staggered by d in alternate rows
# (checkerboard; measured on this OpenROAD: d=10 gives taps at x=12.0/31.2 and 21.6 in
# alternate rows of a 37 um row), so d = tap_distance / 2.
source [file join [file dirname [info script]] template.tcl]
set tap_pitch [sa13_template tap_distance]
set tap_d [expr {$tap_pitch / 2.0}]
puts "sa13: tap pitch $tap_pitch um in a row, tapcell -distance $tap_d"
# Endcaps: a cell's pMOS Activ sits 0.18 um (template side_clearance) from its side, so
# a cell at a row end leaves NWell enclosing P+Activ by 0.18 < NW.c 0.31 (seen in the
# block DRC without endcaps: NW.c at x = core edge).  Each row therefore starts and ends
# with a tap, which also ties the row ends.
# (ENDCAP_CELL_NAME= on the make command line drops them, to reproduce the finding)
if {[info exists ::env(ENDCAP_CELL_NAME)] && $::env(ENDCAP_CELL_NAME) ne ""} {
  tapcell -distance $tap_d -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(ENDCAP_CELL_NAME)
} else {
  tapcell -distance $tap_d -tapcell_master $::env(TAP_CELL_NAME)
}
