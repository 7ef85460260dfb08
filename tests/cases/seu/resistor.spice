* a resistor where only transistors and capacitors may stand
.subckt odd A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
R1 Y VDD 10k
.ends odd
