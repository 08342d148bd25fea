* ub_filltap_4: filler with a guard tap of each well across its width, four sites
.SUBCKT ub_filltap_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
