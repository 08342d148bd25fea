* NAND2 with its rails in lower case
.SUBCKT nand2_lower_rails Y A B vdd vss
*.PININFO A:I B:I Y:O vdd:B vss:B
MP0 Y A vdd vdd sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD vdd sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A net1 vss sg13_lv_nmos w=0.70u l=0.13u
MN1 net1 B Vss vss sg13_lv_nmos w=0.70u l=0.13u
.ENDS
