* sg13g2_dfrbp_1, three device lines, one of them doubled
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
X0 clkneg CLK VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X1 clkneg CLK VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.12u l=0.13u pre_layout=0
X2 Q net1 VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u m=2 pre_layout=0
.ends
