# A cell never renamed, so it keeps Magic's default name
random seed 1
box 0um 0um 0.48um 0.48um
paint metal1
gds write $gds_out
quit -noprompt
