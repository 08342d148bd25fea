ub_filltap_1 current between the rails
* a short between the rails or between the wells shows as current from VDD to VSS
Vsup vdd 0 dc {vdd}
Xdut vdd 0 ub_filltap_1

.control
op
let current = abs(i(vsup)) * 1e9
echo "rail_current_na = $&current"
.endc
.end
