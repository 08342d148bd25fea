* Antenna diode only, nothing to place
.SUBCKT antenna A VSS
D0 VSS A dantenna w=0.78u l=0.78u
.ENDS
