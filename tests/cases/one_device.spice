.subckt hc_dff_basic_1 CLK D Q VDD VSS
X0 m ckb dn VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 ckbb ckb VDD VDD sg13_lv_pmos ad=0.4p pd=3u as=0.3p ps=2u w=0.5u l=0.26u pre_layout=0
Cw0 CLK D 1f
Cw1 Q VSS 1f
.ends hc_dff_basic_1
