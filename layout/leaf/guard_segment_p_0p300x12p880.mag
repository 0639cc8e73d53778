magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1030 2288
<< hvptapdiff >>
rect 0 1274 30 1288
rect 0 14 7 1274
rect 23 14 30 1274
rect 0 0 30 14
<< hvptapdiffcont >>
rect 7 14 23 1274
<< metal1 >>
rect 0 1274 30 1288
rect 0 14 7 1274
rect 23 14 30 1274
rect 0 0 30 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
