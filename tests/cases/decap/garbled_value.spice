* a capacitance with a unit after its suffix
.subckt decap VDD VSS
Cw0 VDD VSS 1fF
.ends decap
