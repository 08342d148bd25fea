# A port index that is not a number
random seed 1
cellname rename (UNNAMED) port_direction
load port_direction
box 0um 0um 0.48um 0.48um
paint metal1
label A c metal1
port make x
gds write $gds_out
quit -noprompt
