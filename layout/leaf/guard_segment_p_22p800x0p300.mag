magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 3280 1030
<< hvptapdiff >>
rect 0 23 2280 30
rect 0 7 14 23
rect 2266 7 2280 23
rect 0 0 2280 7
<< hvptapdiffcont >>
rect 14 7 2266 23
<< metal1 >>
rect 0 23 2280 30
rect 0 7 14 23
rect 2266 7 2280 23
rect 0 0 2280 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
