# A label position that is not a compass direction
random seed 1
cellname rename (UNNAMED) label_position
load label_position
box 0um 0um 0.48um 0.48um
paint metal1
label A q metal1
gds write $gds_out
quit -noprompt
