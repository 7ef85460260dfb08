* hc_fill_dh: no devices; wells and substrate are tied under the rails
.SUBCKT hc_fill_dh VDD VSS
.ENDS
