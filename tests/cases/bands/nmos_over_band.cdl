* An nMOS finger 5 nm wider than the nMOS device band, whose top is the substrate guard tap's
.SUBCKT nmos_over_band Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.945u l=0.13u
.ENDS
