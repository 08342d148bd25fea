* Two cells in one file, so the graph command needs --subckt
.SUBCKT inv Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS

.SUBCKT pulldown Y A B VSS
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
