* hc_latch_dice_1, extracted by Magic
.subckt hc_latch_dice_1 D GATE Q VDD VSS
X0 gb1 GATE VDD VDD sg13_lv_pmos ad=0.532p pd=3.19u as=0.2128p ps=1.5u w=1.12u l=0.13u
X1 VDD nc nd VDD sg13_lv_pmos ad=0.25025p pd=1.415u as=0.3325p ps=2.35u w=0.7u l=0.13u
X2 gbb2 gb2 VDD VDD sg13_lv_pmos ad=0.532p pd=3.19u as=0.2128p ps=1.5u w=1.12u l=0.13u
R3 VSS gb1 gbb1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.3515p ps=2.43u w=0.74u l=0.13u
