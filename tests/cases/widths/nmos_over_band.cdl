* An nMOS 0.02 um past the nMOS band, with a pMOS that fits beside it
.SUBCKT nmos_over_band Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.96u l=0.13u
.ENDS
