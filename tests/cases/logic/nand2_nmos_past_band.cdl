* NAND2 with its nMOS 5 nm past the band top
.SUBCKT nand2_nmos_past_band Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=0.875u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.875u l=0.13u
MN0 Y A net1 VSS sg13_lv_nmos w=0.945u l=0.13u
MN1 net1 B VSS VSS sg13_lv_nmos w=0.945u l=0.13u
.ENDS
