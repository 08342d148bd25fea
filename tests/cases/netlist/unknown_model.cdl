.SUBCKT ub_foreign Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
MN0 Y A VSS VSS nokit_nmos w=740n l=130n
.ENDS

.SUBCKT ub_misplaced A VSS
MA0 VSS A VSS VSS dantenna w=780n l=780n
.ENDS
