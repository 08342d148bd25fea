* ub_filltap_1 ties with the ptap1 area 1e-6 um2 off (about 7 ppm of the rail strip's tie)
.SUBCKT ub_filltap_1 VDD VSS
*.PININFO VDD:B VSS:B
R0 VSS sub! ptap1 A=0.144001p P=1.56u
R1 VDD well ntap1 A=0.144p P=1.56u
.ENDS
