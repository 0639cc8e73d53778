magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 2495 1030
<< hvptapdiff >>
rect 0 23 1495 30
rect 0 7 14 23
rect 1481 7 1495 23
rect 0 0 1495 7
<< hvptapdiffcont >>
rect 14 7 1481 23
<< metal1 >>
rect 0 23 1495 30
rect 0 7 14 23
rect 1481 7 1495 23
rect 0 0 1495 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
