* An nMOS of the kit's least Activ width, too narrow for a contact
.SUBCKT ub_narrow Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
