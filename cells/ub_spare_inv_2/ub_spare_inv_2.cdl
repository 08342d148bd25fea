* ub_spare_inv_2: spare inverter of two fingers, pair widths within the hardened device bands
.SUBCKT ub_spare_inv_2 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.19u l=0.13u ng=2
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.45u l=0.13u ng=2
.ENDS
