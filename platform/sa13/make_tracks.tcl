# Routing tracks for the sa13 row, as in the kit's tech LEF and from the row template
# (template/sa13_template.json): Metal1/3/5 horizontal at the template's Metal1 pitch (0.42, 8
# tracks a 3.36 row, the rails on tracks 0 and 8), Metal2/4 vertical at its Metal2 pitch and
# offset (0.48 = site width, through the site centres).  Every layer gets both grids.
source [file join [file dirname [info script]] template.tcl]
set x_offset [sa13_template tracks.metal2.offset]
set x_pitch  [sa13_template tracks.metal2.pitch]
set y_offset [sa13_template tracks.metal1.offset]
set y_pitch  [sa13_template tracks.metal1.pitch]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
