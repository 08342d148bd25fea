# Cells with devices that the builder can't draw, each stopped before placement

[ub_hv_nmos]
drawn = "logic"

[ub_hv_pmos]
drawn = "logic"

[ub_short_gate]
drawn = "logic"

[ub_narrow]
drawn = "logic"

[ub_antenna]
drawn = "logic"

[ub_narrow_decap]
drawn = "decap"
sites = 6
