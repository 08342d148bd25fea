* nMOS row of two unconnected chains; only the exact pairing can join them
.SUBCKT two_chains a b c d P Q
MN0 a P b 0 sg13_lv_nmos w=1u l=0.13u
MN1 c Q d 0 sg13_lv_nmos w=1u l=0.13u
.ENDS
