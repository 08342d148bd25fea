* One-row cells with two Euler paths of unequal cost, each in two card orders. The search
* tries nets in Step 1 number order, so it meets the cheaper path first in one order only.

* Two loops on net h. h x h y h needs one track and 4 pitches, x h y h x two tracks and 6.
.SUBCKT loops A B C D
M0 h A x 0 sg13_lv_nmos w=1u l=0.13u
M1 h B x 0 sg13_lv_nmos w=1u l=0.13u
M2 h C y 0 sg13_lv_nmos w=1u l=0.13u
M3 y D h 0 sg13_lv_nmos w=1u l=0.13u
.ENDS

.SUBCKT loops_reversed A B C D
M3 y D h 0 sg13_lv_nmos w=1u l=0.13u
M2 h C y 0 sg13_lv_nmos w=1u l=0.13u
M1 h B x 0 sg13_lv_nmos w=1u l=0.13u
M0 h A x 0 sg13_lv_nmos w=1u l=0.13u
.ENDS

* Odd nets p and s. Every path needs two tracks, and the best one 5 pitches of metal, not 6.
.SUBCKT spans A B C D E
M0 r A q 0 sg13_lv_nmos w=1u l=0.13u
M1 r B p 0 sg13_lv_nmos w=1u l=0.13u
M2 r C p 0 sg13_lv_nmos w=1u l=0.13u
M3 p D q 0 sg13_lv_nmos w=1u l=0.13u
M4 s E r 0 sg13_lv_nmos w=1u l=0.13u
.ENDS

.SUBCKT spans_reversed A B C D E
M4 s E r 0 sg13_lv_nmos w=1u l=0.13u
M3 p D q 0 sg13_lv_nmos w=1u l=0.13u
M2 r C p 0 sg13_lv_nmos w=1u l=0.13u
M1 r B p 0 sg13_lv_nmos w=1u l=0.13u
M0 r A q 0 sg13_lv_nmos w=1u l=0.13u
.ENDS
