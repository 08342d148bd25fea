# A cell that builds, then one that can't: the build must write neither.

[ub_good]
drawn = "tap"
sites = 2

[ub_bad]
drawn = "logic"
