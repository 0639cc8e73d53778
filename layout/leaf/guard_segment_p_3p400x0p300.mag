magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1340 1030
<< hvptapdiff >>
rect 0 23 340 30
rect 0 7 14 23
rect 326 7 340 23
rect 0 0 340 7
<< hvptapdiffcont >>
rect 14 7 326 23
<< metal1 >>
rect 0 23 340 30
rect 0 7 14 23
rect 326 7 340 23
rect 0 0 340 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
