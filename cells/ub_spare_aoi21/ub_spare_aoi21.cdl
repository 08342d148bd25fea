* ub_spare_aoi21: spare AND-OR-invert, Y = !((A1 & A2) | B1), pair widths within the hardened device bands
.SUBCKT ub_spare_aoi21 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP0 net2 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 net2 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Y B1 net2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN0 Y A1 net1 VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN1 net1 A2 VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN2 Y B1 VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
.ENDS
