# A clean script with a GDS-only shape on a layer the GDS step does not take
random seed 1
cellname rename (UNNAMED) gds_only_psd
load gds_only_psd
box 0um 0um 0.48um 0.48um
paint metal1
# gds Activ 0 0 0.48 0.48
gds write $gds_out
