# Routing tracks for the 3.36 um sa13 row, as in the kit's tech LEF:
# Metal1/3/5 horizontal pitch 0.42 (8 tracks a row, the rails on tracks 0 and 8),
# Metal2/4 vertical pitch 0.48 = site width, offset half a site (the template's Metal2 grid).
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
