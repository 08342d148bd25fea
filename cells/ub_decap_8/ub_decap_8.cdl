* ub_decap_8: decoupling capacitor in eight sites, one nMOS and one pMOS capacitor with split poly
.SUBCKT ub_decap_8 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.45u l=1.76u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=1.76u ng=1
.ENDS
