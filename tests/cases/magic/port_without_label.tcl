# A port made where no label lies under the box
random seed 1
cellname rename (UNNAMED) port_without_label
load port_without_label
box 0um 0um 0.48um 0.48um
paint metal1
port make 1
gds write $gds_out
quit -noprompt
