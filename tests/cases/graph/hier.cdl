* A buffer built from two calls of the inverter above it
.SUBCKT inv Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS

.SUBCKT buf Y A VDD VSS
X0 n1 A VDD VSS inv
X1 Y n1 VDD VSS / INV
.ENDS
