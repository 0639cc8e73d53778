magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 2280 1030
<< hvptapdiff >>
rect 0 23 1280 30
rect 0 7 14 23
rect 1266 7 1280 23
rect 0 0 1280 7
<< hvptapdiffcont >>
rect 14 7 1266 23
<< metal1 >>
rect 0 23 1280 30
rect 0 7 14 23
rect 1266 7 1280 23
rect 0 0 1280 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
