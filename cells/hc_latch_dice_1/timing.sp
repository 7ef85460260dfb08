* hc_latch_dice_1, D to Q, GATE to Q and supply power of the schematic beside sg13g2_dlhq_1
.include corner.inc
.include latch.spice
.include sg13g2_stdcell.spice

* SUPPLIES
vtransparent vdd_transparent 0 {vdd}
vclocked vdd_clocked 0 {vdd}
vkit vdd_kit 0 {vdd}
vhigh high 0 {vdd}

* D TO Q, GATE HIGH
* D rises at 1 ns and falls at 3 ns.
vdata data 0 pwl(0 0 0.975n 0 1.025n {vdd} 2.975n {vdd} 3.025n 0)
xtransparent data high qtransparent vdd_transparent 0 latch
ctransparent qtransparent 0 11.47f
xkittransparent qkittransparent data high vdd_transparent 0 sg13g2_dlhq_1
ckittransparent qkittransparent 0 11.47f

* GATE TO Q AND POWER AT 40 MHZ
* GATE rises at 5 + 25k ns, and D toggles every cycle while GATE is low, so Q rises at
* 30 + 50k ns and falls at 55 + 50k ns. The pulse is 12.4 ns wide, because at 12.45 ns two
* breakpoints of its falling edge can land a float epsilon apart and stop ngspice.
vgate gate 0 pulse(0 {vdd} 5n 50p 50p 12.4n 25n)
vtoggle toggle 0 pulse(0 {vdd} 20n 50p 50p 24.95n 50n)
xclocked toggle gate qclocked vdd_clocked 0 latch
cclocked qclocked 0 11.47f
xkit qkit toggle gate vdd_kit 0 sg13g2_dlhq_1
ckit qkit 0 11.47f

.option method=gear reltol=1e-4 trtol=0.15

.control
set num_threads=1
tran 5p 310n
let supply = v(high)[0]
let half = supply / 2
meas tran d_rise trig v(data) val=$&half rise=1 targ v(qtransparent) val=$&half rise=1
meas tran d_fall trig v(data) val=$&half fall=1 targ v(qtransparent) val=$&half fall=1
meas tran kit_d_rise trig v(data) val=$&half rise=1 targ v(qkittransparent) val=$&half rise=1
meas tran kit_d_fall trig v(data) val=$&half fall=1 targ v(qkittransparent) val=$&half fall=1
meas tran gate_rise trig v(gate) val=$&half rise=1 td=125n targ v(qclocked) val=$&half rise=1 td=125n
meas tran gate_fall trig v(gate) val=$&half rise=1 td=150n targ v(qclocked) val=$&half fall=1 td=150n
meas tran kit_rise trig v(gate) val=$&half rise=1 td=125n targ v(qkit) val=$&half rise=1 td=125n
meas tran kit_fall trig v(gate) val=$&half rise=1 td=150n targ v(qkit) val=$&half fall=1 td=150n
let power = -v(vdd_clocked) * i(vclocked)
let kit_power = -v(vdd_kit) * i(vkit)
meas tran power_w avg power from=100n to=300n
meas tran kit_power_w avg kit_power from=100n to=300n
meas tran low_transparent find v(qtransparent) at=0.95n
meas tran high_transparent find v(qtransparent) at=2.95n
meas tran held find v(qclocked) at=29n
echo "result supply = $&supply"
echo "result d_rise = $&d_rise"
echo "result d_fall = $&d_fall"
echo "result kit_d_rise = $&kit_d_rise"
echo "result kit_d_fall = $&kit_d_fall"
echo "result gate_rise = $&gate_rise"
echo "result gate_fall = $&gate_fall"
echo "result kit_rise = $&kit_rise"
echo "result kit_fall = $&kit_fall"
echo "result power = $&power_w"
echo "result kit_power = $&kit_power_w"
echo "result low_transparent = $&low_transparent"
echo "result high_transparent = $&high_transparent"
echo "result held = $&held"
.endc
.end
