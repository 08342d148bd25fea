* ub_tielo: constant low, L_LO = 0; the output nMOS gate is driven from inner nodes, never from a rail
* MN1 fills the nMOS device band (0.94 um) to hold L_LO under load, so the pMOS stay at 0.88 um for HR_NP
.SUBCKT ub_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MP0 net2 net2 VDD VDD sg13_lv_pmos m=1 w=0.88u l=0.13u ng=1
MP1 net1 net3 VDD VDD sg13_lv_pmos m=1 w=0.88u l=0.13u ng=1
MN0 net3 net2 VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN1 L_LO net1 VSS VSS sg13_lv_nmos m=1 w=0.94u l=0.13u ng=1
.ENDS
