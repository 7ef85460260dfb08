.subckt hc_dff_basic_1 CLK D Q VDD VSS
Cw0 ckb VSS 2f
Cw1 ckb ckbb 1f
Cw2 ckbb VDD 3f
Cw3 CLK ckb 0.5f
Cw4 m VSS 4f
Cw5 Q VSS 1f
Cw6 D dn 0.25f
Cw7 CLK VSS 7f
Cw8 VDD VSS 9f
.ends hc_dff_basic_1

.subckt sg13g2_inv_1 Y A VDD VSS
Cw0 A VSS 0.5f
Cw1 A Y 0.25f
Cw2 Y VDD 6f
.ends sg13g2_inv_1
