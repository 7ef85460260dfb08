* hc_celem_1, weak keeper against the stack, schematic
.include corner.inc
.include hc_celem_1.spice

vvdd vdd 0 {vdd}
vhigh high 0 {vdd}

* THRESHOLD OF THE KEEPER'S STORAGE INVERTER
* A high and B low turn both stacks off.
xthreshold high 0 ythreshold vdd 0 hc_celem_1
vthreshold xthreshold.yb 0 0

* FIGHTS AT THE THRESHOLD
* k is held at its level before the flip, so the keeper never lets go. The keeper alone
* is measured with A and B apart.
xfall high high yfall vdd 0 hc_celem_1
vfall xfall.yb 0 0
vfallhold xfall.k 0 0
xfallkeeper 0 high yfallkeeper vdd 0 hc_celem_1
vfallkeeper xfallkeeper.yb 0 0
vfallkeeperhold xfallkeeper.k 0 0
xrise 0 0 yrise vdd 0 hc_celem_1
vrise xrise.yb 0 0
vrisehold xrise.k 0 {vdd}
xrisekeeper high 0 yrisekeeper vdd 0 hc_celem_1
vrisekeeper xrisekeeper.yb 0 0
vrisekeeperhold xrisekeeper.k 0 {vdd}

* FLIPS, 50 ps edges, four sg13g2_inv_1 inputs on Y
xflip a b y vdd 0 hc_celem_1
va a 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
vb b 0 pwl(0 0 3n 0 3.05n {vdd} 7n {vdd} 7.05n 0)
cload y 0 11.47f

* Gear with a tight truncation error, as the characterisation runs, for the delays.
.option method=gear reltol=1e-4 trtol=0.15

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
let half = supply / 2
set half = $&half
dc vthreshold 0 $supply 1m
meas dc threshold when v(xthreshold.k)=v(xthreshold.yb)
set threshold = $&threshold
alter vfall dc = $threshold
alter vfallkeeper dc = $threshold
alter vrise dc = $threshold
alter vrisekeeper dc = $threshold
op
set fall = $&i(vfall)
set fall_keeper = $&i(vfallkeeper)
set rise = $&i(vrise)
set rise_keeper = $&i(vrisekeeper)
tran 5p 9n
meas tran held_low find v(y) at=2.95n
meas tran rise_delay trig v(b) val=$half rise=1 targ v(y) val=$half rise=1
meas tran high find v(y) at=4.95n
meas tran held_high find v(y) at=6.95n
meas tran fall_delay trig v(b) val=$half fall=1 targ v(y) val=$half fall=1
meas tran low find v(y) at=8.95n
echo "result supply = $supply"
echo "result threshold = $threshold"
echo "result fall = $fall"
echo "result fall_keeper = $fall_keeper"
echo "result rise = $rise"
echo "result rise_keeper = $rise_keeper"
echo "result held_low = $&held_low"
echo "result rise_delay = $&rise_delay"
echo "result high = $&high"
echo "result held_high = $&held_high"
echo "result fall_delay = $&fall_delay"
echo "result low = $&low"
.endc
.end
