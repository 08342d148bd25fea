* ub_good: a tap cell, which builds
.SUBCKT ub_good VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
