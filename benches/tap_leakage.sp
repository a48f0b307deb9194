* ovtri_tap_1 supply leakage at the corner's supply
Xtap VDD VSS ovtri_tap_1
Vdd VDD 0 {vdd}
Vss VSS 0 0
.control
op
let leak_na = abs(i(Vdd)) * 1e9
echo "supply_na = $&leak_na"
.endc
.end
