* ub_filltap_4 with its ties, for the kit's LVS deck (ubrik kitlvs); signoff reads ub_filltap_4.cdl
* A and P are the drawn tie diffusion: rail strip 1.92 x 0.30 um plus guard tap 1.54 x 1.27 um (ptap1), 1.54 x 1.64 um (ntap1)
.SUBCKT ub_filltap_4 VDD VSS
*.PININFO VDD:B VSS:B
R0 VSS sub! ptap1 A=2.5318p P=6.98u
R1 VDD well ntap1 A=3.1016p P=7.72u
.ENDS
