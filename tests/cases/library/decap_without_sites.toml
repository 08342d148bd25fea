[ub_decap_4]
drawn = "decap"
