* hc_celem_1: two-input C-element with keeper, Y follows A and B when they agree
.SUBCKT hc_celem_1 A B Y VDD VSS
* stack, yb falls when A and B are high and rises when both are low
MN_A yb A nstack VSS sg13_lv_nmos W=0.30u L=0.13u
MN_B nstack B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP_A yb A pstack VDD sg13_lv_pmos W=0.70u L=0.13u
MP_B pstack B VDD VDD sg13_lv_pmos W=0.70u L=0.13u
* keeper, a storage inverter and a long-channel inverter back to yb
MN_KF k yb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP_KF k yb VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MN_KB yb k VSS VSS sg13_lv_nmos W=0.30u L=1.80u
MP_KB yb k VDD VDD sg13_lv_pmos W=0.70u L=1.80u
* output
MN_Y Y yb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP_Y Y yb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
