* D latch, transparent while G is high, with feedback by a clocked inverter whose clock devices sit at the rails
.subckt clatch D G Q VDD VSS
XGN gb G VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XGP gb G VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XDN dn D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XDP dn D VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XTN s G dn VSS sg13_lv_nmos w=0.30u l=0.13u
XTP s gb dn VDD sg13_lv_pmos w=0.70u l=0.13u
XFN sb s VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XFP sb s VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XKP1 kp G VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XKP2 s sb kp VDD sg13_lv_pmos w=0.70u l=0.13u
XKN2 s sb kn VSS sg13_lv_nmos w=0.30u l=0.13u
XKN1 kn gb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XON Q s VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XOP Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends clatch
