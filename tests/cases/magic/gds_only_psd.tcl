# A clean script whose pSD the GDS step adds after Magic
random seed 1
cellname rename (UNNAMED) gds_only_psd
load gds_only_psd
box 0um 0um 0.48um 0.48um
paint metal1
# gds pSD -0.03 1.76 0.51 3.6
gds write $gds_out
