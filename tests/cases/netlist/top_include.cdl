* the subcircuits of another file would be out of sight
.include ub_other.cdl
.SUBCKT ub_first A VSS
MN0 A A VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS
