[ub_tap_gr]
drawn = "tap"
sites = 1.5
