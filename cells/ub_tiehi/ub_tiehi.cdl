* ub_tiehi: constant high, L_HI = 1; the output pMOS gate is driven from inner nodes, never from a rail
.SUBCKT ub_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 net1 net1 VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MN1 net3 net2 VSS VSS sg13_lv_nmos m=1 w=0.58u l=0.13u ng=1
MP0 net2 net1 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP1 L_HI net3 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
.ENDS
