* ub_filltap_2 with its ties, for the kit's LVS deck (ubrik kitlvs); signoff reads ub_filltap_2.cdl
* A and P are the drawn tie diffusion: rail strip 0.96 x 0.30 um plus guard tap 0.58 x 1.27 um (ptap1), 0.58 x 1.64 um (ntap1)
.SUBCKT ub_filltap_2 VDD VSS
*.PININFO VDD:B VSS:B
R0 VSS sub! ptap1 A=1.0246p P=5.06u
R1 VDD well ntap1 A=1.2392p P=5.8u
.ENDS
