# A box corner that is not a number
random seed 1
cellname rename (UNNAMED) bad_coordinate
load bad_coordinate
box a 0um 0.48um 0.48um
paint metal1
gds write $gds_out
quit -noprompt
