* Two corner sections with round multipliers for the hand capacitance tests
.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_cjorbot= 1.0000
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.2500
  .param sg13g2_lv_pmos_cjorbot= 1.5000
.ENDL mos_ss
