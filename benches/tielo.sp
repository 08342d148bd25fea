ub_tielo output level under load
* current pushed into L_LO, level above VSS at 100 uA and at 150 uA
Vsup vdd 0 dc {vdd}
Iload 0 l_lo dc 100u
Xdut l_lo vdd 0 ub_tielo

.control
op
let level = v(l_lo) * 1e3
echo "level_100ua_mv = $&level"
alter iload dc = 150u
op
let level = v(l_lo) * 1e3
echo "level_150ua_mv = $&level"
.endc
.end
