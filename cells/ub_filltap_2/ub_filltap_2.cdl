* ub_filltap_2: filler with a guard tap of each well, two sites
.SUBCKT ub_filltap_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
