magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 1092 1490
<< nwell >>
rect -62 -62 92 490
<< hvntapdiff >>
rect 0 414 30 428
rect 0 14 7 414
rect 23 14 30 414
rect 0 0 30 14
<< hvntapdiffcont >>
rect 7 14 23 414
<< metal1 >>
rect 0 414 30 428
rect 0 14 7 414
rect 23 14 30 414
rect 0 0 30 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
