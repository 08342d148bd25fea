# A line of output that no clean run prints
random seed 1
cellname rename (UNNAMED) unknown_line
load unknown_line
box 0um 0um 0.48um 0.48um
paint metal1
puts "all done"
gds write $gds_out
quit -noprompt
