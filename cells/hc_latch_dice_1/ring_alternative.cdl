* hc_latch_dice_1_alt: DICE latch with an unclocked ring and two gate chains, transparent while GATE is high
.SUBCKT hc_latch_dice_1_alt D GATE Q VDD VSS
* gate chain 1, writes na
MN_G1B gb1 GATE VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP_G1B gb1 GATE VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN_G1BB gbb1 gb1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP_G1BB gbb1 gb1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* gate chain 2, writes nc
MN_G2B gb2 GATE VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP_G2B gb2 GATE VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN_G2BB gbb2 gb2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP_G2BB gbb2 gb2 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* input inverter
MN_DI dn D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP_DI dn D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* write drivers, gate devices on the written node
MN_WDA wna dn VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MN_WGA na gbb1 wna VSS sg13_lv_nmos W=0.90u L=0.13u
MP_WDA wpa dn VDD VDD sg13_lv_pmos W=1.68u L=0.13u
MP_WGA na gb1 wpa VDD sg13_lv_pmos W=1.68u L=0.13u
MN_WDC wnc dn VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MN_WGC nc gbb2 wnc VSS sg13_lv_nmos W=0.90u L=0.13u
MP_WDC wpc dn VDD VDD sg13_lv_pmos W=1.68u L=0.13u
MP_WGC nc gb2 wpc VDD sg13_lv_pmos W=1.68u L=0.13u
* DICE ring
MN_A na nb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP_A na nd VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MN_B nb nc VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP_B nb na VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MN_C nc nd VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP_C nc nb VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MN_D nd na VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP_D nd nc VDD VDD sg13_lv_pmos W=0.70u L=0.13u
* output from nb, which no write device drives
MN_Q Q nb VSS VSS sg13_lv_nmos W=0.96u L=0.13u
MP_Q Q nb VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
