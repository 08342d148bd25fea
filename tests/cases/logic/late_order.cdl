* A tie-high with every device at 0.70 / 1.12 um: its first five variants run every attempt to the shape search's limit
.SUBCKT late_order L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 net1 net1 VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN1 net3 net2 VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP0 net2 net1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 L_HI net3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
