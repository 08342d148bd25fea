* Two nMOS of unequal width; the wider one breaks HR_NP with the pMOS
.SUBCKT widest_nmos_last Y A B VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A n1 VSS sg13_lv_nmos w=0.40u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.705u l=0.13u
.ENDS
