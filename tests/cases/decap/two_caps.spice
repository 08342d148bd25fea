* two rail capacitors of one decap, and a second subcircuit that must not count
.subckt decap VDD VSS
X0 VSS VDD VSS VSS sg13_lv_nmos w=0.5u l=0.8u
Cw0 VDD VSS 1e-15
Cw1 VSS VDD 0.5f
.ends decap
.subckt other VDD VSS
Cw0 VDD VSS 7f
.ends other
