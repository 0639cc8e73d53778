* mismatch constants without the pMOS threshold
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_pmos_factuo_mm  = 0.004
