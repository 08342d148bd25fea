.SUBCKT ub_short Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
MN0 Y A VSS sg13_lv_nmos w=740n l=130n
.ENDS

.SUBCKT ub_long Y A VDD VSS
MN0 Y A VSS VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS

.SUBCKT ub_diode A VDD VSS
DA0 VSS A VDD dantenna w=780n l=780n
.ENDS
