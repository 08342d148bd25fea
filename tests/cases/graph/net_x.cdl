* Cells with a net named X, as the kit names the output of its buffers and AND gates
.SUBCKT nand2_x Y X B VDD VSS
*.PININFO X:I B:I Y:O VDD:B VSS:B
MP0 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y X n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS

* Three inverters on one rail; four odd nets in each row, so each row needs one break
.SUBCKT inv3_x X Y Z A B C VDD VSS
*.PININFO A:I B:I C:I X:O Y:O Z:O VDD:B VSS:B
MP0 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Z C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Z C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS

* nMOS row only: X has three fingers and each leaf one, so the path needs a pseudo-edge
.SUBCKT pulldown_x X A B C n1 n2 VSS
MN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 X C n2 VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
