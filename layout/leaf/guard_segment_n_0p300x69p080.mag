magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 1092 7970
<< nwell >>
rect -62 -62 92 6970
<< hvntapdiff >>
rect 0 6894 30 6908
rect 0 14 7 6894
rect 23 14 30 6894
rect 0 0 30 14
<< hvntapdiffcont >>
rect 7 14 23 6894
<< metal1 >>
rect 0 6894 30 6908
rect 0 14 7 6894
rect 23 14 30 6894
rect 0 0 30 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
