# A load of a second cell, which Magic can't find and makes empty
random seed 1
cellname rename (UNNAMED) load_other
load load_other
box 0um 0um 0.48um 0.48um
paint metal1
load other
gds write $gds_out
quit -noprompt
