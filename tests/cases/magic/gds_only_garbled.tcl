# A clean script with a GDS-only line short of a corner
random seed 1
cellname rename (UNNAMED) gds_only_psd
load gds_only_psd
box 0um 0um 0.48um 0.48um
paint metal1
# gds pSD 0 0 0.48
gds write $gds_out
