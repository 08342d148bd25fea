# Magic ending with a status other than 0
random seed 1
cellname rename (UNNAMED) exit_status
load exit_status
box 0um 0um 0.48um 0.48um
paint metal1
gds write $gds_out
exit 3
