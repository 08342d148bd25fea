[ub_tap_gr]
drawn = "tap"
sites = 2

[ub_odd]
drawn = "analog"
