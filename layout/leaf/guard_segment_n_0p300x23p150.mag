magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 1092 3377
<< nwell >>
rect -62 -62 92 2377
<< hvntapdiff >>
rect 0 2301 30 2315
rect 0 14 7 2301
rect 23 14 30 2301
rect 0 0 30 14
<< hvntapdiffcont >>
rect 7 14 23 2301
<< metal1 >>
rect 0 2301 30 2315
rect 0 14 7 2301
rect 23 14 30 2301
rect 0 0 30 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
