[ub_decap_4]
drawn = "decap"
sites = 6
kit = "sg13g2_decap_4"

[ub_decap_8]
drawn = "decap"
sites = 8
