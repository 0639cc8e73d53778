* hv corner library with one garbled value in mos_ff
.LIB mos_tt
  .param sg13g2_hv_nmos_vfbo   = 1.0
  .param sg13g2_hv_pmos_vfbo   = 1.0
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_hv_nmos_vfbo   = 1.1
  .param sg13g2_hv_pmos_vfbo   = 1.1
.ENDL mos_ss

.LIB mos_ff
  .param sg13g2_hv_nmos_vfbo   = 1.0x
  .param sg13g2_hv_pmos_vfbo   = 0.9
.ENDL mos_ff
