* A thick-oxide pMOS over a thin-oxide nMOS
.SUBCKT ub_hv_pmos Y A VDD VSS
MP0 Y A VDD VDD sg13_hv_pmos w=1.00u l=0.45u
MN0 Y A VSS VSS sg13_lv_nmos w=0.70u l=0.45u
.ENDS
