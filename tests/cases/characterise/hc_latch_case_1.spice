* Transparent-high D latch with a clocked feedback switch, for the latch characterisation tests
.subckt hc_latch_case_1 D GATE Q VDD VSS
* gate phase
XGN gb GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XGP gb GATE VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* input switch, on while GATE is high
XTN s GATE D VSS sg13_lv_nmos w=0.30u l=0.13u
XTP s gb D VDD sg13_lv_pmos w=0.70u l=0.13u
* storage loop
XFN sb s VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XFP sb s VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XBN f sb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XBP f sb VDD VDD sg13_lv_pmos w=0.70u l=0.13u
* feedback switch, on while GATE is low
XKN s gb f VSS sg13_lv_nmos w=0.30u l=0.13u
XKP s GATE f VDD sg13_lv_pmos w=0.70u l=0.13u
* output
XON Q sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XOP Q sb
+ VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 s VSS 0.5f
.ends hc_latch_case_1
