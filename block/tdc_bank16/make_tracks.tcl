# ------------------------------------------------------------------
# make_tracks.tcl   routing tracks of the tdc_bank16 block
# ------------------------------------------------------------------
# Metal2 and Metal3 follow the technology LEF, 0.48 um vertical and
# 0.42 um horizontal, so every site and row edge lies on a track and the
# slice spec's T1, T2, TD and BL tracks are router tracks. The platform's
# script swaps the two pitches. The other layers keep the platform's values.

make_tracks Metal1    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.48
make_tracks Metal2    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.48
make_tracks Metal3    -x_offset 0.0  -x_pitch 0.42 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal4    -x_offset 0.0  -x_pitch 0.42 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal5    -x_offset 0.0  -x_pitch 3.48 -y_offset 0.0  -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
