* Switched capacitance of sg13_lv_nmos and sg13_lv_pmos, gate and junction, at tt, 1.2 V, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27
.option seed=1
.param vdd=1.2

* GATE, NMOS AT TWO LENGTHS
Xng1 0 gn1 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.2p as=0.2p pd=2u ps=2u pre_layout=0
Xng2 0 gn2 0 0 sg13_lv_nmos w=1u l=0.26u ad=0.2p as=0.2p pd=2u ps=2u pre_layout=0
Vgn1 gn1 0 PWL(0 0 1n 0 2n {vdd})
Vgn2 gn2 0 PWL(0 0 1n 0 2n {vdd})

* GATE, PMOS AT TWO LENGTHS
Xpg1 vp gp1 vp vp sg13_lv_pmos w=1u l=0.13u ad=0.2p as=0.2p pd=2u ps=2u pre_layout=0
Xpg2 vp gp2 vp vp sg13_lv_pmos w=1u l=0.26u ad=0.2p as=0.2p pd=2u ps=2u pre_layout=0
Vgp1 gp1 0 PWL(0 {vdd} 1n {vdd} 2n 0)
Vgp2 gp2 0 PWL(0 {vdd} 1n {vdd} 2n 0)

* NMOS DRAIN, AREA, PERIMETER AND WIDTH STEPPED APART, GATE OFF
Xnj1 dn1 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.2p as=0.2p pd=2u ps=2u pre_layout=0
Xnj2 dn2 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.6p as=0.2p pd=2u ps=2u pre_layout=0
Xnj3 dn3 0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.2p as=0.2p pd=4u ps=2u pre_layout=0
Xnj4 dn4 0 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.2p as=0.2p pd=2u ps=2u pre_layout=0
Vdn1 dn1 0 PWL(0 0 1n 0 2n {vdd})
Vdn2 dn2 0 PWL(0 0 1n 0 2n {vdd})
Vdn3 dn3 0 PWL(0 0 1n 0 2n {vdd})
Vdn4 dn4 0 PWL(0 0 1n 0 2n {vdd})

* PMOS DRAIN, AREA, PERIMETER AND WIDTH STEPPED APART, GATE OFF
Xpj1 dp1 vp vp vp sg13_lv_pmos w=1u l=0.13u ad=0.2p as=0.2p pd=2u ps=2u pre_layout=0
Xpj2 dp2 vp vp vp sg13_lv_pmos w=1u l=0.13u ad=0.6p as=0.2p pd=2u ps=2u pre_layout=0
Xpj3 dp3 vp vp vp sg13_lv_pmos w=1u l=0.13u ad=0.2p as=0.2p pd=4u ps=2u pre_layout=0
Xpj4 dp4 vp vp vp sg13_lv_pmos w=2u l=0.13u ad=0.2p as=0.2p pd=2u ps=2u pre_layout=0
Vdp1 dp1 0 PWL(0 {vdd} 1n {vdd} 2n 0)
Vdp2 dp2 0 PWL(0 {vdd} 1n {vdd} 2n 0)
Vdp3 dp3 0 PWL(0 {vdd} 1n {vdd} 2n 0)
Vdp4 dp4 0 PWL(0 {vdd} 1n {vdd} 2n 0)

Vp vp 0 {vdd}

.tran 10p 3n

.control
set num_threads=1
run

* CHARGE OF EACH RAMP
meas tran q_gn1 integ i(Vgn1) from=0 to=3n
meas tran q_gn2 integ i(Vgn2) from=0 to=3n
meas tran q_gp1 integ i(Vgp1) from=0 to=3n
meas tran q_gp2 integ i(Vgp2) from=0 to=3n
meas tran q_dn1 integ i(Vdn1) from=0 to=3n
meas tran q_dn2 integ i(Vdn2) from=0 to=3n
meas tran q_dn3 integ i(Vdn3) from=0 to=3n
meas tran q_dn4 integ i(Vdn4) from=0 to=3n
meas tran q_dp1 integ i(Vdp1) from=0 to=3n
meas tran q_dp2 integ i(Vdp2) from=0 to=3n
meas tran q_dp3 integ i(Vdp3) from=0 to=3n
meas tran q_dp4 integ i(Vdp4) from=0 to=3n

* CONSTANTS
* Widths, lengths, areas and perimeters are in um, capacitances in fF.
let swing = 1.2
let nmos_gate_area = abs(q_gn2 - q_gn1) / swing / (1 * 0.13) * 1e15
let nmos_gate_width = abs(q_gn1) / swing * 1e15 - nmos_gate_area * 0.13
let pmos_gate_area = abs(q_gp2 - q_gp1) / swing / (1 * 0.13) * 1e15
let pmos_gate_width = abs(q_gp1) / swing * 1e15 - pmos_gate_area * 0.13
let nmos_junction_area = abs(q_dn2 - q_dn1) / swing / 0.4 * 1e15
let nmos_junction_perimeter = abs(q_dn3 - q_dn1) / swing / 2 * 1e15
let nmos_diffusion_width = abs(q_dn4 - q_dn1) / swing / 1 * 1e15
let pmos_junction_area = abs(q_dp2 - q_dp1) / swing / 0.4 * 1e15
let pmos_junction_perimeter = abs(q_dp3 - q_dp1) / swing / 2 * 1e15
let pmos_diffusion_width = abs(q_dp4 - q_dp1) / swing / 1 * 1e15
echo "nmos_gate_area = $&nmos_gate_area"
echo "nmos_gate_width = $&nmos_gate_width"
echo "nmos_junction_area = $&nmos_junction_area"
echo "nmos_junction_perimeter = $&nmos_junction_perimeter"
echo "nmos_diffusion_width = $&nmos_diffusion_width"
echo "pmos_gate_area = $&pmos_gate_area"
echo "pmos_gate_width = $&pmos_gate_width"
echo "pmos_junction_area = $&pmos_junction_area"
echo "pmos_junction_perimeter = $&pmos_junction_perimeter"
echo "pmos_diffusion_width = $&pmos_diffusion_width"
.endc
.end
