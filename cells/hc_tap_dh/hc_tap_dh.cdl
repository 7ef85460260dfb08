* hc_tap_dh: no devices; wells and substrate are tied under the rails
.SUBCKT hc_tap_dh VDD VSS
.ENDS
