* An inverter with two nMOS fingers and one pMOS, so one column holds only an nMOS
.SUBCKT single_row_column Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u m=2
.ENDS
