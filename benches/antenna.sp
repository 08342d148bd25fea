ub_antenna reverse current and forward drop
* one copy with A held at VDD (reverse current into A), one with 1 uA drawn out of A (forward drop below VSS)
Vsup vdd 0 dc {vdd}
Vrev rev 0 dc {vdd}
Ifwd fwd 0 dc 1u
Xrev rev vdd 0 ub_antenna
Xfwd fwd vdd 0 ub_antenna

.control
op
let reverse = abs(i(vrev)) * 1e12
let drop = -v(fwd) * 1e3
echo "reverse_current_pa = $&reverse"
echo "forward_drop_mv = $&drop"
.endc
.end
