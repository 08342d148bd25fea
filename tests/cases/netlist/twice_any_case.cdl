.SUBCKT ub_lower Y VDD VSS
.ENDS
.SUBCKT UB_LOWER Y VDD VSS
.ENDS
