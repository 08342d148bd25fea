* ub_filltap_1: filler that ties the wells through its rail strips, one site
.SUBCKT ub_filltap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
