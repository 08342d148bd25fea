# A label on a layer with no paint under it
random seed 1
cellname rename (UNNAMED) label_without_paint
load label_without_paint
box 0um 0um 0.48um 0.48um
label A c metal1
gds write $gds_out
quit -noprompt
