# A misspelt Magic command
random seed 1
cellname rename (UNNAMED) unknown_command
load unknown_command
box 0um 0um 0.48um 0.48um
pant metal1
gds write $gds_out
quit -noprompt
