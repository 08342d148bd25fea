* NAND2 whose rails carry other names
.SUBCKT nand2_other_rails Y A B VPWR VGND
MP0 Y A VPWR VPWR sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VPWR VPWR sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A net1 VGND sg13_lv_nmos w=0.70u l=0.13u
MN1 net1 B VGND VGND sg13_lv_nmos w=0.70u l=0.13u
.ENDS
