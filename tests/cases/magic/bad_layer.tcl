# A layout script that paints a GDS layer name, which the kit's Magic technology does not know
random seed 1
cellname rename (UNNAMED) bad_layer
load bad_layer
box 0um 0um 0.48um 0.48um
paint Activ
gds write $gds_out
quit -noprompt
