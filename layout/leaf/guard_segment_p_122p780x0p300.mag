magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 13278 1030
<< hvptapdiff >>
rect 0 23 12278 30
rect 0 7 14 23
rect 12264 7 12278 23
rect 0 0 12278 7
<< hvptapdiffcont >>
rect 14 7 12264 23
<< metal1 >>
rect 0 23 12278 30
rect 0 7 14 23
rect 12264 7 12278 23
rect 0 0 12278 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
