# The design centre sizing with M3 of the stack variant as one unit.
set command {omeris size -iref 4.8 -if2 3 -vs 75 -ifp 0.1 -ifx 0.01 -if4 0.005 -scheme long -width {m12 3 m34 5 mx 10 mp 5}}
set inputs {iref_na 4.8 if2 3.0 vs_mv 75.0 ifp 0.1 ifx 0.01 if4 0.005 scheme long widths {m12 3 m34 5 mx 10 mp 5}}
set model {isq_n_na 55.279 isq_p_na 26.871 n_n 1.3747 n_p 1.5396 vt0_n_v 0.5744 vt0_p_v 0.686 process tt temperature 27 phit_v 0.0258649}
set columns {device variant type s if w_um l_um series parallel unit_w_um unit_l_um}
set devices {
    {M1 both n 0.0160256 13.836 3 187.2 20 1 3 9.36}
    {M2 both n 0.0289519 3 3 103.62 12 1 3 8.635}
    {M3 finger n 2.06825 0.0889757 20 9.67 1 4 5 9.67}
    {M3 stack n 2.06825 0.0889757 10 4.835 1 1 10 4.835}
    {M4 both n 17.3647 0.005 170 9.79 1 34 5 9.79}
    {M8 both n 8.6815 0.01 80 9.215 1 8 10 9.215}
    {M9 both n 8.6815 0.01 80 9.215 1 8 10 9.215}
    {M7 both p 1.78678 0.1 15 8.395 1 3 5 8.395}
    {M5 both p 1.78678 0.1 15 8.395 1 3 5 8.395}
    {M6 both p 1.78678 0.1 15 8.395 1 3 5 8.395}
    {M10 both p 1.78678 0.1 15 8.395 1 3 5 8.395}
    {M11 both p 1.78678 0.1 15 8.395 1 3 5 8.395}
}
set predicted {
    finger {iref_na 4.79689 vx_mv 74.9945 vs9_mv 74.9945 sigma_mean_pct 3.61076 shorts_pct {M1 11.3 M2 -9.0}}
    stack {iref_na 4.79689 vx_mv 74.9945 vs9_mv 74.9945 sigma_mean_pct 3.37732 shorts_pct {M1 11.3 M2 -9.0 M3 -12.1}}
}
