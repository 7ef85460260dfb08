* hc_latch_dice_1, write margin of the schematic
.include corner.inc
.include latch.spice

vvdd vdd 0 {vdd}
vhigh high 0 {vdd}

* GATE PULSE
* The driver sets the width with alter. PW is the width at half swing less one 50 ps edge.
vgate gate 0 pulse(0 {vdd} 0.5n 50p 50p 1n 100n)

* 0 STORED, D HIGH, AND 1 STORED, D LOW
xrise high gate qrise vdd 0 latch
xfall 0 gate qfall vdd 0 latch
crise qrise 0 11.47f
cfall qfall 0 11.47f

* Holding na and nc low at the operating point sets the whole ring, and likewise nb and nd.
.ic v(xrise.xcell.na)=0 v(xrise.xcell.nc)=0 v(xfall.xcell.nb)=0 v(xfall.xcell.nd)=0

.option method=gear reltol=1e-4 trtol=0.15
.end
