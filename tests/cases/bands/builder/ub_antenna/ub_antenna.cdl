* An inverter with an antenna diode on its input
.SUBCKT ub_antenna Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.70u l=0.13u
DD0 VSS A dantenna w=780n l=780n
.ENDS
