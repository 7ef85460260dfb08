* hc_latch_dice_1, extracted by Magic
.subckt hc_latch_dice_1 D GATE Q VDD VSS
X0 gb1 GATE VDD VDD sg13_lv_pmos ad=0.532p pd=3.19u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X1 VDD nc nd VDD sg13_lv_pmos ad=0.25025p pd=1.415u as=0.3325p ps=2.35u w=0.7u l=0.13u pre_layout=0
X2 gbb2 gb2 VDD VDD sg13_lv_pmos ad=0.532p pd=3.19u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X3 VSS gb1 gbb1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.3515p ps=2.43u w=0.74u l=0.13u pre_layout=0
X4 wpa gb1 na VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.2275p ps=1.35u w=0.7u l=0.13u pre_layout=0
X5 wnc gbb2 nc VSS sg13_lv_nmos ad=57f pd=0.68u as=97.5f ps=0.95u w=0.3u l=0.13u pre_layout=0
X6 VDD dn wpa VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X7 VSS nb hna VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X8 nb na VDD VDD sg13_lv_pmos ad=0.3325p pd=2.35u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X9 VSS GATE gb2 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.3515p ps=2.43u w=0.74u l=0.13u pre_layout=0
X10 gb1 GATE VSS VSS sg13_lv_nmos ad=0.3515p pd=2.43u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X11 hpa nd VDD VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X12 na gbb1 hpa VDD sg13_lv_pmos ad=0.2275p pd=1.35u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X13 VDD nb Q VDD sg13_lv_pmos ad=0.4216p pd=3.16u as=0.4216p ps=3.16u w=1.24u l=0.13u pre_layout=0
X14 hnc nd VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.10725p ps=1.015u w=0.3u l=0.13u pre_layout=0
X15 hna gb1 na VSS sg13_lv_nmos ad=57f pd=0.68u as=97.5f ps=0.95u w=0.3u l=0.13u pre_layout=0
X16 hpc gbb2 nc VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.2275p ps=1.35u w=0.7u l=0.13u pre_layout=0
X17 VSS na nd VSS sg13_lv_nmos ad=0.10725p pd=1.015u as=0.1425p ps=1.55u w=0.3u l=0.13u pre_layout=0
X18 VDD nb hpc VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X19 na gbb1 wna VSS sg13_lv_nmos ad=97.5f pd=0.95u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X20 VSS nb Q VSS sg13_lv_nmos ad=0.3264p pd=2.6u as=0.3264p ps=2.6u w=0.96u l=0.13u pre_layout=0
X21 dn D VDD VDD sg13_lv_pmos ad=0.3325p pd=2.35u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X22 nc gb2 hnc VSS sg13_lv_nmos ad=97.5f pd=0.95u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X23 VSS dn wnc VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X24 wpc dn VDD VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.25025p ps=1.415u w=0.7u l=0.13u pre_layout=0
X25 nc gb2 wpc VDD sg13_lv_pmos ad=0.2275p pd=1.35u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X26 nb nc VSS VSS sg13_lv_nmos ad=0.1425p pd=1.55u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X27 wna dn VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X28 gbb2 gb2 VSS VSS sg13_lv_nmos ad=0.3515p pd=2.43u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X29 dn D VSS VSS sg13_lv_nmos ad=0.1425p pd=1.55u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X30 VDD gb1 gbb1 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.532p ps=3.19u w=1.12u l=0.13u pre_layout=0
X31 VDD GATE gb2 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.532p ps=3.19u w=1.12u l=0.13u pre_layout=0
Cw0 D VDD 9.06e-17
Cw1 D VSS 2.3672e-16
Cw2 D dn 2.0962e-16
Cw3 D gbb2 1.629e-17
Cw4 D nb 1.172e-17
Cw5 D nc 9.9e-18
Cw6 D nd 6.48e-18
Cw7 D wnc 3.29e-18
Cw8 GATE Q 4.88e-18
Cw9 GATE VDD 4.2573e-16
Cw10 GATE VSS 2.527e-16
Cw11 GATE dn 3.5837e-16
Cw12 GATE gb1 3.2312e-16
Cw13 GATE gb2 2.2634e-16
Cw14 GATE gbb1 9.59e-18
Cw15 GATE gbb2 5.41e-18
Cw16 GATE na 3.453e-16
Cw17 GATE nb 2.361e-17
Cw18 GATE nc 2.8011e-16
Cw19 GATE nd 4.3263e-16
Cw20 Q VDD 1.2639e-16
Cw21 Q VSS 1.9962e-16
Cw22 Q gb1 6.2e-18
Cw23 Q gbb1 2.013e-17
Cw24 Q nb 2.958e-17
Cw25 Q nd 1.901e-17
Cw26 VDD dn 7.6608e-16
Cw27 VDD gb1 3.5689e-16
Cw28 VDD gb2 3.2719e-16
Cw29 VDD gbb1 3.6423e-16
Cw30 VDD gbb2 3.5342e-16
Cw31 VDD hpa 1.257e-17
Cw32 VDD hpc 1.254e-17
Cw33 VDD na 5.5538e-16
Cw34 VDD nb 5.7909e-16
Cw35 VDD nc 4.5603e-16
Cw36 VDD nd 3.3163e-16
Cw37 VDD wpa 1.257e-17
Cw38 VDD wpc 1.064e-17
Cw39 VSS dn 4.7056e-16
Cw40 VSS gb1 2.6296e-16
Cw41 VSS gb2 2.9807e-16
Cw42 VSS gbb1 2.4016e-16
Cw43 VSS gbb2 2.5586e-16
Cw44 VSS hna 5.9e-18
Cw45 VSS hnc 5.06e-18
Cw46 VSS na 3.2004e-16
Cw47 VSS nb 9.9046e-16
Cw48 VSS nc 3.3828e-16
Cw49 VSS nd 5.8996e-16
Cw50 VSS wna 5.9e-18
Cw51 VSS wnc 5.89e-18
Cw52 dn gb1 7.736e-17
Cw53 dn gb2 5.161e-17
Cw54 dn gbb1 6.157e-17
Cw55 dn gbb2 6.299e-17
Cw56 dn hnc 1.16e-18
Cw57 dn hpa 3.75e-18
Cw58 dn hpc 3.99e-18
Cw59 dn na 6.7869e-16
Cw60 dn nb 2.0797e-16
Cw61 dn nc 5.8752e-16
Cw62 dn nd 1.0935e-16
Cw63 gb1 gbb1 1.5359e-16
Cw64 gb1 na 2.454e-17
Cw65 gb1 nb 3.79e-17
Cw66 gb1 nc 1.663e-17
Cw67 gb1 nd 1.4545e-16
Cw68 gb2 gbb2 1.5858e-16
Cw69 gb2 na 1.573e-17
Cw70 gb2 nb 3.5611e-16
Cw71 gb2 nc 9.022e-17
Cw72 gb2 nd 2.572e-17
Cw73 gbb1 na 1.766e-17
Cw74 gbb1 nb 2.019e-17
Cw75 gbb1 nd 2.0097e-16
Cw76 gbb2 na 4.8e-18
Cw77 gbb2 nb 1.9454e-16
Cw78 gbb2 nc 1.79e-17
Cw79 hna na 3.9e-18
Cw80 hna nb 3.34e-18
Cw81 hnc nc 3.9e-18
Cw82 hpa na 5.73e-18
Cw83 hpc nc 5.73e-18
Cw84 na nb 1.8662e-16
Cw85 na nc 9.524e-17
Cw86 na nd 2.2225e-16
Cw87 na wna 3.9e-18
Cw88 na wpa 1.147e-17
Cw89 nb nc 4.9001e-16
Cw90 nb nd 5.463e-17
Cw91 nb wna 3.24e-18
Cw92 nb wpa 1.16e-18
Cw93 nc nd 5.238e-17
Cw94 nc wnc 3.9e-18
Cw95 nc wpc 1.147e-17
Cw96 nd wpc 1e-18
.ends hc_latch_dice_1
