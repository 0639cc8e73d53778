* hv corner library with the ss and ff sections left out
.LIB mos_tt
  .param sg13g2_hv_nmos_vfbo   = 1.0
  .param sg13g2_hv_pmos_vfbo   = 1.0
.ENDL mos_tt
