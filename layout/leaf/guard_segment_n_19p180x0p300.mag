magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 2980 1092
<< nwell >>
rect -62 -62 1980 92
<< hvntapdiff >>
rect 0 23 1918 30
rect 0 7 14 23
rect 1904 7 1918 23
rect 0 0 1918 7
<< hvntapdiffcont >>
rect 14 7 1904 23
<< metal1 >>
rect 0 23 1918 30
rect 0 7 14 23
rect 1904 7 1918 23
rect 0 0 1918 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
