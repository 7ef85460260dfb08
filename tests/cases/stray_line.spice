.subckt hc_dff_basic_1 CLK D Q VDD VSS
Cw0 ckb VSS 2f
Rw0 ckb ckb__1 12.5
Cw1 ckbb VDD 3f
.ends hc_dff_basic_1
