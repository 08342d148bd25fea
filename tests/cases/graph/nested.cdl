* One-row chain whose only path nests net b inside net a
.SUBCKT nested s t A B C D E F
M0 s A a 0 sg13_lv_nmos w=1u l=0.13u
M1 a B b 0 sg13_lv_nmos w=1u l=0.13u
M2 b C c 0 sg13_lv_nmos w=1u l=0.13u
M3 c D b 0 sg13_lv_nmos w=1u l=0.13u
M4 b E a 0 sg13_lv_nmos w=1u l=0.13u
M5 a F t 0 sg13_lv_nmos w=1u l=0.13u
.ENDS
