* Four-node DICE ring holding a b c d, each pull-up gated by the node before and each pull-down by the node after
.subckt ring a b c d VDD VSS
XPA a d VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XNA a b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPB b a VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XNB b c VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPC c b VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XNC c d VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPD d c VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XND d a VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends ring
