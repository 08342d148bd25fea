[ub_tap_gr]
drawn = "tap"
sites = 2
