* ub_spare_nor2: spare two-input NOR, pair widths within the hardened device bands
.SUBCKT ub_spare_nor2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.095u l=0.13u ng=1
MP1 Y B net1 VDD sg13_lv_pmos m=1 w=1.095u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.725u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=0.725u l=0.13u ng=1
.ENDS
