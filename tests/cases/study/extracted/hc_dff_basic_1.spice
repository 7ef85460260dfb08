* hc_dff_basic_1, three devices
.subckt hc_dff_basic_1 CLK D Q VDD VSS
X0 ckb CLK VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X1 ckb CLK VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.12u l=0.13u pre_layout=0
X2 Q D VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
C0 Q VSS 1f
.ends
