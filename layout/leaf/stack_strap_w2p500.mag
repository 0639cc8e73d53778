magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -998 -1028 1248 1068
<< metal1 >>
rect 2 -28 248 68
<< properties >>
string generator layout/leaf.tcl
<< end >>
