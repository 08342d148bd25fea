* Four odd nets: s (1 edge), u and v (3 each) and w (5). The thesis rule joins w to whichever of
* u and v is numbered later. A pseudo-edge w-v costs 3 tracks and 12 pitches, w-u 2 tracks and 8.
.SUBCKT odd_four A B C D E F
M0 s A u 0 sg13_lv_nmos w=1u l=0.13u
M1 w B v 0 sg13_lv_nmos w=1u l=0.13u
M2 w C u 0 sg13_lv_nmos w=1u l=0.13u
M3 w D v 0 sg13_lv_nmos w=1u l=0.13u
M4 u E w 0 sg13_lv_nmos w=1u l=0.13u
M5 w F v 0 sg13_lv_nmos w=1u l=0.13u
.ENDS

* The same cards in reverse, so v is numbered before u
.SUBCKT odd_four_reversed A B C D E F
M5 w F v 0 sg13_lv_nmos w=1u l=0.13u
M4 u E w 0 sg13_lv_nmos w=1u l=0.13u
M3 w D v 0 sg13_lv_nmos w=1u l=0.13u
M2 w C u 0 sg13_lv_nmos w=1u l=0.13u
M1 w B v 0 sg13_lv_nmos w=1u l=0.13u
M0 s A u 0 sg13_lv_nmos w=1u l=0.13u
.ENDS
