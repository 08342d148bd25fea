* Tie cell with both outputs: two nMOS and one pMOS
.SUBCKT tie L_HI L_LO VDD VSS
*.PININFO L_HI:O L_LO:O VDD:B VSS:B
MN0 net1 net1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MN1 L_LO L_HI VSS VSS sg13_lv_nmos w=0.88u l=0.13u
MP0 L_HI net1 VDD VDD sg13_lv_pmos w=1.155u l=0.13u
.ENDS
