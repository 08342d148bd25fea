# Routing tracks of the kit's technology LEF (sg13g2_tech.lef), for blocks of ub_ cells and users' flows.
#
# Written by hand from the PITCH and OFFSET of every routing layer. The LEF gives one pitch per
# layer, and OpenROAD takes it for both grids of the layer, so x and y repeat it here.
# Source this in place of the platform's make_tracks.tcl, which lays Metal1 at 0.48 um and
# Metal2 at 0.42 um, the other way round from the pitches the kit's cells and ours are drawn to.

make_tracks Metal1 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
