* the subcircuit is never closed
.subckt open A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
