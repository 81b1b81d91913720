# Routing tracks of gf_backend on the cells' grid (sourced by the flow as MAKE_TRACKS).
# The platform's own make_tracks.tcl puts Metal1 and Metal3 on a 0.48 um pitch in y and Metal5 on 3.48 um in x,
# off the cells' grid (site 0.48 x 3.78 um, pins on 0.48 in x and 0.42 in y: 3.78 = 9 x 0.42). Metal1 to Metal5
# on 0.48 um in x and 0.42 um in y puts every track on a pin ('signoff help closing', ihp-sg13g2); the top metals
# carry only the power grid and keep the platform's pitches.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
