* An inverter and a pass pair that share no diffusion net, so both rows need a break
.SUBCKT apart Y Z A B W VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Z B W VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MN1 Z B W VSS sg13_lv_nmos w=0.70u l=0.13u
.ENDS
