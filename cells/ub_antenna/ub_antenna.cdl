* ub_antenna: N+ antenna diode from A to the substrate (VSS), inside a substrate tap ring
* The diode fills the ring of a four-site cell: 0.52 x 0.55 um, one contact
.SUBCKT ub_antenna A VDD VSS
*.PININFO A:I VDD:B VSS:B
DD0 VSS A dantenna m=1 w=520n l=550n a=286f p=2.14u
.ENDS
