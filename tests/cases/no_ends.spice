.subckt hc_dff_basic_1 CLK D Q VDD VSS
Cw0 ckb VSS 2f
Cw1 ckbb VDD 3f
