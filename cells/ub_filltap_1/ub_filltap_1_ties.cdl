* ub_filltap_1 with its ties, for the kit's LVS deck (ubrik kitlvs); signoff reads ub_filltap_1.cdl
* A and P are the drawn tie diffusion, which is the rail strip alone: 0.48 x 0.30 um (ptap1 and ntap1)
.SUBCKT ub_filltap_1 VDD VSS
*.PININFO VDD:B VSS:B
R0 VSS sub! ptap1 A=0.144p P=1.56u
R1 VDD well ntap1 A=0.144p P=1.56u
.ENDS
