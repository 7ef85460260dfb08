* Two-input C-element: series stacks on yb, a keeper loop yb to k and back, output inverter
.subckt celem A B Y VDD VSS
XP1 pstack B VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XP2 yb A pstack VDD sg13_lv_pmos w=0.70u l=0.13u
XN2 yb A nstack VSS sg13_lv_nmos w=0.30u l=0.13u
XN1 nstack B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XKFP k yb VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XKFN k yb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XKBP yb k VDD VDD sg13_lv_pmos w=0.30u l=1.80u
XKBN yb k VSS VSS sg13_lv_nmos w=0.30u l=1.80u
XYP Y yb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XYN Y yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends celem
