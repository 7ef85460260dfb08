* Static supply current of the cells with no logic
Xtap vdd_tap vss hc_tap_dh
Xfill vdd_fill vss hc_fill_dh
Vtap vdd_tap 0 {vdd}
Vfill vdd_fill 0 {vdd}
Vground vss 0 0
.control
op
let tap = abs(i(Vtap)) * 1e12
let fill = abs(i(Vfill)) * 1e12
echo "tap_current_pa = $&tap"
echo "fill_current_pa = $&fill"
.endc
.end
