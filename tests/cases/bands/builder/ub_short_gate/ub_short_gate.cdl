* Gates of 0.10 um, under the kit's minimum gate length
.SUBCKT ub_short_gate Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.10u
MN0 Y A VSS VSS sg13_lv_nmos w=0.70u l=0.10u
.ENDS
