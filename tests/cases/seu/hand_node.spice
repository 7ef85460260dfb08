* Node n, driven by X0 and X1 and read by X2 and X3, for the hand capacitance tests
.subckt hc_dff_basic_1 CLK D Q VDD VSS
X0 n a VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 VDD a n VDD sg13_lv_pmos ad=0.3p pd=2u as=0.4p ps=3u w=2u l=0.13u pre_layout=0
X2 Q n VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X3 Q n VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
Cw0 n VSS 1f
Cw1 n a 0.5f
Cw2 Q VSS 2f
.ends hc_dff_basic_1
