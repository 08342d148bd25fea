* NAND2 with the widest nMOS that the band takes and a pMOS at the HR_NP budget
.SUBCKT nand2_widest_nmos Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=0.88u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.88u l=0.13u
MN0 Y A net1 VSS sg13_lv_nmos w=0.94u l=0.13u
MN1 net1 B VSS VSS sg13_lv_nmos w=0.94u l=0.13u
.ENDS
