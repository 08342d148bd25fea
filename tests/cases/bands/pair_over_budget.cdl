* An nMOS and a pMOS whose widths add up to 5 nm over the 1.82 um that HR_NP leaves
.SUBCKT pair_over_budget Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.705u l=0.13u
.ENDS
