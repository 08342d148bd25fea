* ub_antenna with its ties, for the kit's LVS deck (ubrik kitlvs); signoff reads ub_antenna.cdl
* R0 is the substrate ring with its VSS strip: strip 1.92 x 0.30, guard taps 2 x 0.30 x 0.97, top bar 1.54 x 0.30 um
* R1 is the VDD strip 1.92 x 0.30 um with two well guard taps 0.30 x 1.64 um
.SUBCKT ub_antenna A VDD VSS
*.PININFO A:I VDD:B VSS:B
DD0 sub! A dantenna m=1 w=520n l=550n a=286f p=2.14u
R0 VSS sub! ptap1 A=1.62p P=10.8u
R1 VDD well ntap1 A=1.56p P=11u
.ENDS
