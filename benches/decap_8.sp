ub_decap_8 capacitance and leakage between VDD and VSS
* AC at 1 MHz with the rails at the corner's supply, as the datasheet value is computed
Vsup vdd 0 dc {vdd} ac 1
Xdut vdd 0 ub_decap_8

.control
op
let leak = -i(vsup) * v(vdd) * 1e12
echo "leak_pw = $&leak"
ac lin 1 1e6 1e6
let cap = -imag(i(vsup)) / (2 * pi * 1e6) * 1e15
echo "cap_ff = $&cap"
.endc
.end
