* NAND2 whose pair fits HR_NP but whose nMOS passes the substrate guard tap
.SUBCKT nand2_095_087 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=0.87u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.87u l=0.13u
MN0 Y A net1 VSS sg13_lv_nmos w=0.95u l=0.13u
MN1 net1 B VSS VSS sg13_lv_nmos w=0.95u l=0.13u
.ENDS
