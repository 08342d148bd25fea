.SUBCKT ub_narrow Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos l=130n
.ENDS

.SUBCKT ub_short Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n
.ENDS
