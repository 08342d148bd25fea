* Hand-written cells in the CDL subset the reader accepts

.subckt ub_inv Y A
+ VDD VSS
*.pininfo A:I Y:O
*.PININFO VDD:B VSS:b
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=780n l=130.00n ng=1  $ output pull-down
MP0 Y A VDD VDD SG13_LV_PMOS
+ w = 1.000u
* a comment between a card and its continuation
+ l=0.13U m=2 ng=2 sd=0.18u
.ends ub_inv

.SUBCKT ub_guard VDD VSS
XT0 VSS sub! / ptap1 r=258.978 A=624.1f Perim=3.16u w=790n l=790n
RT1 VDD nwell ntap1 r=2meg w=1e-6 l=1E-6
DA0 VSS VDD dantenna a=1.21p p=4.4u
$ a whole line of comment
DA1 VDD VSS dpantenna m=1 w=1.12e-6 l=.5u
.ENDS

.SUBCKT ub_resistor A B
C0 A B 1f
R0 A B 5.239k $[res_rppd]
.ENDS
.END
anything after .END is ignored
.ENDS
