# A GDS written into a folder that can't exist
random seed 1
cellname rename (UNNAMED) gds_folder
load gds_folder
box 0um 0um 0.48um 0.48um
paint metal1
gds write [file join $gds_out sub x.gds]
gds write $gds_out
quit -noprompt
