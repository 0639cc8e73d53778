magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 1622 1092
<< nwell >>
rect -62 -62 622 92
<< hvntapdiff >>
rect 0 23 560 30
rect 0 7 14 23
rect 546 7 560 23
rect 0 0 560 7
<< hvntapdiffcont >>
rect 14 7 546 23
<< metal1 >>
rect 0 23 560 30
rect 0 7 14 23
rect 546 7 560 23
rect 0 0 560 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
