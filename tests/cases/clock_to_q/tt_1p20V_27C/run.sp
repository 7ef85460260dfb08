* run at tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2
.include cells.spice
Vdut vdd_dut 0 {vdd}
Vkit vdd_kit 0 {vdd}
Vload vdd_load 0 {vdd}
Vground vss 0 0
Vclk clk 0 PULSE(0 {vdd} 5n 50p 50p 12.4n 25n)
Vd d 0 PULSE(0 {vdd} 23.75n 50p 50p 24.95n 50n)
Xdut clk d q_dut vdd_dut vss hc_dff_basic_1
Xdut_load1 y_dut1 q_dut vdd_load vss sg13g2_inv_1
Xdut_load2 y_dut2 q_dut vdd_load vss sg13g2_inv_1
Xdut_load3 y_dut3 q_dut vdd_load vss sg13g2_inv_1
Xdut_load4 y_dut4 q_dut vdd_load vss sg13g2_inv_1
Xkit_load1 y_kit1 q_kit vdd_load vss sg13g2_inv_1
Xkit_load2 y_kit2 q_kit vdd_load vss sg13g2_inv_1
.tran 1n 310n
.param vdd=1.2
.end
