# A paint command without its layer
random seed 1
cellname rename (UNNAMED) paint_without_layer
load paint_without_layer
box 0um 0um 0.48um 0.48um
paint
gds write $gds_out
quit -noprompt
