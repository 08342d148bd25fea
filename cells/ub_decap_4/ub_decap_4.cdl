* ub_decap_4: decoupling capacitor in six sites, one nMOS and one pMOS capacitor with split poly
.SUBCKT ub_decap_4 VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.80u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.80u ng=1
.ENDS
