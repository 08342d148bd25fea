* NAND2 with an nMOS width off the 5 nm grid
.SUBCKT nand2_off_grid Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A net1 VSS sg13_lv_nmos w=0.7025u l=0.13u
MN1 net1 B VSS VSS sg13_lv_nmos w=0.7025u l=0.13u
.ENDS
