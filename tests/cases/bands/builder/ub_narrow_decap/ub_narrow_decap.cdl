* A decap whose nMOS holds a contact, but not one whose Metal1 clears the pMOS gate strap
.SUBCKT ub_narrow_decap VDD VSS
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.80u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.80u ng=1
.ENDS
