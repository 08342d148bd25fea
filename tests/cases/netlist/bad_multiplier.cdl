.SUBCKT ub_none Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n m=0 ng=1
.ENDS

.SUBCKT ub_half Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n m=1 ng=1.5
.ENDS

.SUBCKT ub_negative Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n m=-2
.ENDS
