magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 3317 1092
<< nwell >>
rect -62 -62 2317 92
<< hvntapdiff >>
rect 0 23 2255 30
rect 0 7 14 23
rect 2241 7 2255 23
rect 0 0 2255 7
<< hvntapdiffcont >>
rect 14 7 2241 23
<< metal1 >>
rect 0 23 2255 30
rect 0 7 14 23
rect 2241 7 2255 23
rect 0 0 2255 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
