.SUBCKT ub_diode A VSS
DA0 VSS A dantenna a=1.21p
.ENDS

.SUBCKT ub_half_tap VDD
XT0 VDD nwell / ntap1 w=1u
.ENDS
