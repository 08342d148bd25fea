ub_tiehi output level under load
* current pulled out of L_HI, level below VDD at 100 uA and at 150 uA
Vsup vdd 0 dc {vdd}
Iload l_hi 0 dc 100u
Xdut l_hi vdd 0 ub_tiehi

.control
op
let level = (v(vdd) - v(l_hi)) * 1e3
echo "level_100ua_mv = $&level"
alter iload dc = 150u
op
let level = (v(vdd) - v(l_hi)) * 1e3
echo "level_150ua_mv = $&level"
.endc
.end
