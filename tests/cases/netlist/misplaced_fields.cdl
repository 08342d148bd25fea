.SUBCKT ub_late Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n
+ l=130n VSS
.ENDS

.SUBCKT ub_repeated Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n w=1u
.ENDS

.SUBCKT ub_slash VSS
XT0 VSS / sub! ptap1 w=790n l=790n
.ENDS

.SUBCKT ub_control Y A VDD VSS
.PARAM wn=740n
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS
