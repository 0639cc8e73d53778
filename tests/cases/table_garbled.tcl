set process tt
set columns {device temperature n isq_na vt0_v swing_mv_dec n_fit isq_fit_na vt0_fit_v}
set rows {
    {nmos -20 1.3505 40.266 0.6043 67.90 1.3575 44.392 0.6086}
