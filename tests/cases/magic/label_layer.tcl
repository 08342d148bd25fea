# A label on a GDS layer name, which Magic does not know
random seed 1
cellname rename (UNNAMED) label_layer
load label_layer
box 0um 0um 0.48um 0.48um
paint metal1
label A c Metal1
gds write $gds_out
quit -noprompt
