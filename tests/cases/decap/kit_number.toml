[ub_decap_8]
drawn = "decap"
sites = 8
kit = 8
