# Two ports given the same index
random seed 1
cellname rename (UNNAMED) port_index_taken
load port_index_taken
box 0um 0um 0.48um 0.48um
paint metal1
label A c metal1
port make 1
box 0.96um 0um 1.44um 0.48um
paint metal1
label B c metal1
port make 1
gds write $gds_out
quit -noprompt
