* Clock-to-Q and supply power of hc_dff_basic_1 beside sg13g2_dfrbp_1 at 40 MHz

* SUPPLIES
Vdut vdd_dut 0 {vdd}
Vkit vdd_kit 0 {vdd}
Vload vdd_load 0 {vdd}
Vground vss 0 0

* STIMULUS
* The clock pulse is 12.4 ns wide. At 12.45 ns two breakpoints of its falling edge landed
* a float epsilon apart and ngspice stopped with "Timestep too small".
Vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 12.4n 25n)
Vd d 0 PULSE(0 {vdd} 23.75n 50p 50p 24.95n 50n)

* FLIP-FLOPS
Xdut clk d q_dut vdd_dut vss hc_dff_basic_1
Xkit q_kit qn_kit clk d vdd_kit vdd_kit vss sg13g2_dfrbp_1

* LOADS ON Q
Xdut_load1 y_dut1 q_dut vdd_load vss sg13g2_inv_1
Xdut_load2 y_dut2 q_dut vdd_load vss sg13g2_inv_1
Xdut_load3 y_dut3 q_dut vdd_load vss sg13g2_inv_1
Xdut_load4 y_dut4 q_dut vdd_load vss sg13g2_inv_1
Xkit_load1 y_kit1 q_kit vdd_load vss sg13g2_inv_1
Xkit_load2 y_kit2 q_kit vdd_load vss sg13g2_inv_1
Xkit_load3 y_kit3 q_kit vdd_load vss sg13g2_inv_1
Xkit_load4 y_kit4 q_kit vdd_load vss sg13g2_inv_1

.tran 1n 310n

* At the default reltol of 1e-3 the delays at tt came out 9 to 11 % longer than in a run
* with a 5 ps step limit. At 1e-5 they agree with it within 0.1 %, with no limit on the step.
.option reltol=1e-5

.control
run

* MEASUREMENTS
* Q rises at the clock edges 30 + 50k ns and falls at 55 + 50k ns. The edges at 130 and
* 155 ns are timed, and power is averaged over four data periods from 100 to 300 ns.
let half = v(vdd_dut)[0] / 2
meas tran dut_rise_s trig v(clk) val=$&half rise=1 td=125n targ v(q_dut) val=$&half rise=1 td=125n
meas tran dut_fall_s trig v(clk) val=$&half rise=1 td=150n targ v(q_dut) val=$&half fall=1 td=150n
meas tran kit_rise_s trig v(clk) val=$&half rise=1 td=125n targ v(q_kit) val=$&half rise=1 td=125n
meas tran kit_fall_s trig v(clk) val=$&half rise=1 td=150n targ v(q_kit) val=$&half fall=1 td=150n
let dut_supply = -v(vdd_dut) * i(Vdut)
let kit_supply = -v(vdd_kit) * i(Vkit)
meas tran dut_power_w avg dut_supply from=100n to=300n
meas tran kit_power_w avg kit_supply from=100n to=300n

* FIGURES
let dut_rise_ps = dut_rise_s * 1e12
let dut_fall_ps = dut_fall_s * 1e12
let kit_rise_ps = kit_rise_s * 1e12
let kit_fall_ps = kit_fall_s * 1e12
let dut_power_uw = dut_power_w * 1e6
let kit_power_uw = kit_power_w * 1e6
let clock_to_q_ratio = (dut_rise_s + dut_fall_s) / (kit_rise_s + kit_fall_s)
let power_ratio = dut_power_w / kit_power_w
echo "dut_rise_ps = $&dut_rise_ps"
echo "dut_fall_ps = $&dut_fall_ps"
echo "kit_rise_ps = $&kit_rise_ps"
echo "kit_fall_ps = $&kit_fall_ps"
echo "dut_power_uw = $&dut_power_uw"
echo "kit_power_uw = $&kit_power_uw"
echo "clock_to_q_ratio = $&clock_to_q_ratio"
echo "power_ratio = $&power_ratio"
.endc
.end
