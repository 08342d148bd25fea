# Tap row for HR_TAP: kit cells between ub_tap_gr, with no fillers and no partner row.
#
# With the tap in the middle taken out, the end taps' guard taps lie 20.01 um apart (x 0.77
# and 20.78). buf_8's Activ covers the midpoint at x 10.775, so its farthest point is 10.005 um
# from a guard tap. The gap before the last tap is under 0.48 um, so the kit's NWell overhang
# (0.24 um a side) still joins the last tap's NWell into one stripe.
# The device Activ of every kit cell here lies within the guard taps' y spans (ptap 0.15 to
# 1.42, ntap 1.99 to 3.63), so every distance in this row is horizontal.
top = "tap_row"
entries = [
    "ub_tap_gr",
    "sg13g2_inv_1",
    "sg13g2_nor2_1",
    "sg13g2_buf_1",
    "sg13g2_inv_4",
    "ub_tap_gr",            # middle tap
    "sg13g2_buf_8",
    "sg13g2_nand2_1",
    "sg13g2_inv_4",
    { gap = 0.43 },
    "ub_tap_gr",
]
