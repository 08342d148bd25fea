* A thick-oxide nMOS under a thin-oxide pMOS
.SUBCKT ub_hv_nmos Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.45u
MN0 Y A VSS VSS sg13_hv_nmos w=0.70u l=0.45u
.ENDS
