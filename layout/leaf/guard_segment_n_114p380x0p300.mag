magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 12500 1092
<< nwell >>
rect -62 -62 11500 92
<< hvntapdiff >>
rect 0 23 11438 30
rect 0 7 14 23
rect 11424 7 11438 23
rect 0 0 11438 7
<< hvntapdiffcont >>
rect 14 7 11424 23
<< metal1 >>
rect 0 23 11438 30
rect 0 7 14 23
rect 11424 7 11438 23
rect 0 0 11438 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
