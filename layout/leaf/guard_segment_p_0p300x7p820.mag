magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1030 1782
<< hvptapdiff >>
rect 0 768 30 782
rect 0 14 7 768
rect 23 14 30 768
rect 0 0 30 14
<< hvptapdiffcont >>
rect 7 14 23 768
<< metal1 >>
rect 0 768 30 782
rect 0 14 7 768
rect 23 14 30 768
rect 0 0 30 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
