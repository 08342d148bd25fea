.SUBCKT ub_outer A VSS
MN0 A A VSS VSS sg13_lv_nmos w=740n l=130n
.SUBCKT ub_inner B VSS
MN1 B B VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS
.ENDS
