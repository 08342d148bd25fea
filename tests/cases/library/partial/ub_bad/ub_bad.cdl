* ub_bad: no VSS port, so the build stops here
.SUBCKT ub_bad A Y VDD
*.PININFO A:I Y:O VDD:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
.ENDS
