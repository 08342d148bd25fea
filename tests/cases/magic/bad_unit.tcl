# A box corner in a unit Magic does not know
random seed 1
cellname rename (UNNAMED) bad_unit
load bad_unit
box 0um 0um 0.48um 0.48x
paint metal1
gds write $gds_out
quit -noprompt
