[ub_tap_gr
drawn = "tap"
