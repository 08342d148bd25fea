# A Tcl variable that is never set
random seed 1
cellname rename (UNNAMED) unknown_variable
load unknown_variable
box 0um 0um $width 0.48um
paint metal1
gds write $gds_out
quit -noprompt
