* hc_dff_basic_1: positive-edge D flip-flop, transmission-gate master and slave
.SUBCKT hc_dff_basic_1 CLK D Q VDD VSS
* clock phases
MN_CKB ckb CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP_CKB ckb CLK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN_CKBB ckbb ckb VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP_CKBB ckbb ckb VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* input inverter
MN_DI dn D VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP_DI dn D VDD VDD sg13_lv_pmos W=0.70u L=0.13u
* master, transparent while CLK is low
MN_TG1 dn ckb m VSS sg13_lv_nmos W=0.30u L=0.13u
MP_TG1 dn ckbb m VDD sg13_lv_pmos W=0.70u L=0.13u
MN_M mb m VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP_M mb m VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MN_MF mf mb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP_MF mf mb VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MN_TG2 mf ckbb m VSS sg13_lv_nmos W=0.30u L=0.13u
MP_TG2 mf ckb m VDD sg13_lv_pmos W=0.70u L=0.13u
* slave, transparent while CLK is high
MN_TG3 mb ckbb s VSS sg13_lv_nmos W=0.30u L=0.13u
MP_TG3 mb ckb s VDD sg13_lv_pmos W=0.70u L=0.13u
MN_S sb s VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP_S sb s VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN_SF sf sb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP_SF sf sb VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MN_TG4 sf ckb s VSS sg13_lv_nmos W=0.30u L=0.13u
MP_TG4 sf ckbb s VDD sg13_lv_pmos W=0.70u L=0.13u
* output
MN_Q Q sb VSS VSS sg13_lv_nmos W=0.96u L=0.13u
MP_Q Q sb VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
