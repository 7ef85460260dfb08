.subckt hc_dff_basic_1 CLK D Q VDD VSS
Cw0 ckb VSS 2f
X0 VSS CLK ckb VSS sg13_lv_nmos ad=57f pd=0.68u as=0.1425p ps=1.55u w=0.3u l=0.13u
X1 VDD CLK ckb
.ends hc_dff_basic_1
