* SPICE names compare without regard to case
.SUBCKT ub_lower Y A B vdd vss
*.PININFO a:I b:I y:O vdd:B vss:B
MP0 Y A Vdd VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 y b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
MN0 Y a net1 VSS sg13_lv_nmos w=0.70u l=0.13u
MN1 NET1 B vss Vss sg13_lv_nmos w=0.70u l=0.13u
.ends UB_LOWER

.SUBCKT ub_clash Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
mn0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS

.SUBCKT ub_twice Y A a VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS
