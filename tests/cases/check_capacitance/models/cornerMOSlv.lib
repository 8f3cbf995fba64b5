* Corner factors in the layout of the kit's cornerMOSlv.lib, for the capacitance check's tests
.LIB mos_tt
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .param sg13g2_lv_nmos_cjorbot= 2.0000
  .param sg13g2_lv_nmos_cjorsti= 1.0000
  .param sg13g2_lv_nmos_cjorgat= 1.0000
  .param sg13g2_lv_pmos_toxovo = 0.5000
  .param sg13g2_lv_pmos_cjorbot= 1.0000
  .param sg13g2_lv_pmos_cjorsti= 1.0000
  .param sg13g2_lv_pmos_cjorgat= 1.0000
.ENDL mos_tt
.LIB mos_ss
  .param sg13g2_lv_nmos_toxovo = 1.0000
.ENDL mos_ss
.LIB mos_ff
  .param sg13g2_lv_nmos_toxovo = 1.0000
