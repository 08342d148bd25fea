* Decap pair that shares one split-poly column
.SUBCKT decap VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos w=0.42u l=1u
MP0 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u
.ENDS
