* A kit-sized pair 0.04 um over HR_NP's budget; the pMOS gives up the width
.SUBCKT pmos_wider Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
