* MOS card cut short
.SUBCKT broken Y A VDD VSS
MP0 Y A VDD
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
