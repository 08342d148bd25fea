* a capacitor to an inner net
.subckt decap VDD VSS
Cw0 VDD VSS 1f
Cw1 VDD gate 0.2f
.ends decap
