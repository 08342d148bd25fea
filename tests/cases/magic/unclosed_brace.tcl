# A brace left open, which swallows the rest of the script
random seed 1
cellname rename (UNNAMED) unclosed_brace
load unclosed_brace
box 0um 0um 0.48um 0.48um
paint {metal1
gds write $gds_out
quit -noprompt
