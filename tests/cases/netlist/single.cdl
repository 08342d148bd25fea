.SUBCKT ub_tie L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO VDD VSS VSS sg13_hv_nmos w=300n l=450n
.ENDS
