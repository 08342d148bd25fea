+ VDD VSS
.SUBCKT ub_headless A
.ENDS
