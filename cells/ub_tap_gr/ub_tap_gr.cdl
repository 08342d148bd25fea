* ub_tap_gr: well and substrate tap with guard taps, two sites
.SUBCKT ub_tap_gr VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
