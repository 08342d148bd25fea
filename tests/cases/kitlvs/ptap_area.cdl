* ub_tap_gr ties with the ptap1 area 2e-6 off; the deck accepts about 1e-6 (A=1.024601p still matches)
.SUBCKT ub_tap_gr VDD VSS
*.PININFO VDD:B VSS:B
R0 VSS sub! ptap1 A=1.024602p P=5.06u
R1 VDD well ntap1 A=1.2392p P=5.8u
.ENDS
