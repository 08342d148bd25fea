.SUBCKT ub_first A VSS
MN0 A A VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS
* the second cell lost its header and its device
.ENDS
