magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 1092 1950
<< nwell >>
rect -62 -62 92 950
<< hvntapdiff >>
rect 0 874 30 888
rect 0 14 7 874
rect 23 14 30 874
rect 0 0 30 14
<< hvntapdiffcont >>
rect 7 14 23 874
<< metal1 >>
rect 0 874 30 888
rect 0 14 7 874
rect 23 14 30 874
rect 0 0 30 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
