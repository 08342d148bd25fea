# Output bytes that are not UTF-8
random seed 1
cellname rename (UNNAMED) not_utf8
load not_utf8
box 0um 0um 0.48um 0.48um
paint metal1
fconfigure stdout -translation binary
puts [binary format c -1]
gds write $gds_out
quit -noprompt
