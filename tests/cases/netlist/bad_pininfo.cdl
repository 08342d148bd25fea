.SUBCKT ub_stranger Y A VDD VSS
*.PININFO A:I Y:O Z:O
.ENDS

.SUBCKT ub_sideways Y A VDD VSS
*.PININFO A:I Y:X
.ENDS
