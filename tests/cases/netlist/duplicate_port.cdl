.SUBCKT ub_twice Y A VDD
+ VSS A
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS
