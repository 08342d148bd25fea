.SUBCKT ub_garbled Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos
+ w=740n
+ l=1.3x
.ENDS

.SUBCKT ub_units Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740nm l=130n
.ENDS

.SUBCKT ub_flat Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0 l=130n
.ENDS
