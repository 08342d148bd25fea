# A rename of a cell that does not exist
random seed 1
cellname rename nosuch missing_cell
load missing_cell
box 0um 0um 0.48um 0.48um
paint metal1
gds write $gds_out
quit -noprompt
