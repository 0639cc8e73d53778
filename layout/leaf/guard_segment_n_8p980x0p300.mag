magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 1960 1092
<< nwell >>
rect -62 -62 960 92
<< hvntapdiff >>
rect 0 23 898 30
rect 0 7 14 23
rect 884 7 898 23
rect 0 0 898 7
<< hvntapdiffcont >>
rect 14 7 884 23
<< metal1 >>
rect 0 23 898 30
rect 0 7 14 23
rect 884 7 898 23
rect 0 0 898 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
