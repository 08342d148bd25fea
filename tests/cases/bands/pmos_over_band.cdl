* A pMOS finger 5 nm wider than the pMOS device band, in two fingers that each fit
.SUBCKT pmos_over_band Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.245u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=2
MN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
