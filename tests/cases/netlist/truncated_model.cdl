.SUBCKT ub_short Y A VDD VSS
MN0 Y A VSS VSS
+ w=740n l=130n
.ENDS

.SUBCKT ub_diode A VSS
DA0 A dantenna w=780n l=780n
.ENDS
