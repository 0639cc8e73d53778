magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 1092 2450
<< nwell >>
rect -62 -62 92 1450
<< hvntapdiff >>
rect 0 1374 30 1388
rect 0 14 7 1374
rect 23 14 30 1374
rect 0 0 30 14
<< hvntapdiffcont >>
rect 7 14 23 1374
<< metal1 >>
rect 0 1374 30 1388
rect 0 14 7 1374
rect 23 14 30 1374
rect 0 0 30 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
