# A clean script without a quit at its end
random seed 1
cellname rename (UNNAMED) clean
load clean
box 0um 0um 0.48um 0.48um
paint metal1
label A c metal1
port make 1
gds write $gds_out
