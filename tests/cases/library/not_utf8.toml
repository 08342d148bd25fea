# The cell list, written in Latin-1

[ub_tap_gr]
drawn = "tap"  # µm
