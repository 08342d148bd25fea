# ub_tap_gr as tap in a checkerboard and as endcap at both ends of every row.
#
# With -distance 10 a row holds a tap every 19.2 um, and the next row's taps sit halfway between,
# so the well that two rows share has one every 9.6 um. The bottom and top rows share their outer
# well with no other row and get a tap every 9.6 um of their own. The endcaps close every row,
# where without them the first tap stands 9.6 um in from the row start.
cut_rows
tapcell -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(TAP_CELL_NAME) -distance 10
