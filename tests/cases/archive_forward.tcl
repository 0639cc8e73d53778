# Three archived points: the nearest has its Iref outside 15 % of 4.8 nA.
set command {omeris pareto --seed 1 --evaluations 30 --workers 1}
set columns {index if2 vs ifp ifx if4 m12 m34 mx mp scheme area_um2 tc_pct_per_c line_pct_per_v iref_finger_na iref_stack_na iref_low_na iref_high_na power_nw spread_pct sigma_mean_pct}
set points {
    {3 3 75 0.1 0.01 0.005 3 5 10 5 long 15000 0.45 3.0 4.0 4.0 3.0 5.5 95 0.001 3.5}
    {7 3 75 0.1 0.01 0.005 3 5 10 5 long 20000 0.5 3.5 4.5 4.4 3.2 6.0 100 0.001 3.6}
    {9 3 75 0.1 0.01 0.005 3 5 10 5 long 30000 0.5 4.0 5.0 4.9 3.4 6.4 105 0.001 3.7}
}
