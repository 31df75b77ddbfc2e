# one 0.48 by 0.42 um grid on Metal1 to Metal5, so that the VDDH straps (4.62 and 2.94 um above a
# double-height row's bottom edge) lie on Metal3 tracks and every cell sees one track phase
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
