* hc_latch_dice_1 from its schematic, with MN_Q and MP_Q left out
.subckt hc_latch_dice_1 D GATE Q VDD VSS
XN_G1B gb1 GATE VSS VSS sg13_lv_nmos W=0.74u L=0.13u
XP_G1B gb1 GATE VDD VDD sg13_lv_pmos W=1.12u L=0.13u
XN_G1BB gbb1 gb1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
XP_G1BB gbb1 gb1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
XN_G2B gb2 GATE VSS VSS sg13_lv_nmos W=0.74u L=0.13u
XP_G2B gb2 GATE VDD VDD sg13_lv_pmos W=1.12u L=0.13u
XN_G2BB gbb2 gb2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
XP_G2BB gbb2 gb2 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
XN_DI dn D VSS VSS sg13_lv_nmos W=0.30u L=0.13u
XP_DI dn D VDD VDD sg13_lv_pmos W=0.70u L=0.13u
XN_WDA wna dn VSS VSS sg13_lv_nmos W=0.30u L=0.13u
XN_WGA na gbb1 wna VSS sg13_lv_nmos W=0.30u L=0.13u
XP_WDA wpa dn VDD VDD sg13_lv_pmos W=0.70u L=0.13u
XP_WGA na gb1 wpa VDD sg13_lv_pmos W=0.70u L=0.13u
XN_WDC wnc dn VSS VSS sg13_lv_nmos W=0.30u L=0.13u
XN_WGC nc gbb2 wnc VSS sg13_lv_nmos W=0.30u L=0.13u
XP_WDC wpc dn VDD VDD sg13_lv_pmos W=0.70u L=0.13u
XP_WGC nc gb2 wpc VDD sg13_lv_pmos W=0.70u L=0.13u
XN_A hna nb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
XP_A hpa nd VDD VDD sg13_lv_pmos W=0.70u L=0.13u
XN_B nb nc VSS VSS sg13_lv_nmos W=0.30u L=0.13u
XP_B nb na VDD VDD sg13_lv_pmos W=0.70u L=0.13u
XN_C hnc nd VSS VSS sg13_lv_nmos W=0.30u L=0.13u
XP_C hpc nb VDD VDD sg13_lv_pmos W=0.70u L=0.13u
XN_D nd na VSS VSS sg13_lv_nmos W=0.30u L=0.13u
XP_D nd nc VDD VDD sg13_lv_pmos W=0.70u L=0.13u
XN_HA na gb1 hna VSS sg13_lv_nmos W=0.30u L=0.13u
XP_HA na gbb1 hpa VDD sg13_lv_pmos W=0.70u L=0.13u
XN_HC nc gb2 hnc VSS sg13_lv_nmos W=0.30u L=0.13u
XP_HC nc gbb2 hpc VDD sg13_lv_pmos W=0.70u L=0.13u
.ENDS
