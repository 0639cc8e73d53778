magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1480 1030
<< hvptapdiff >>
rect 0 23 480 30
rect 0 7 14 23
rect 466 7 480 23
rect 0 0 480 7
<< hvptapdiffcont >>
rect 14 7 466 23
<< metal1 >>
rect 0 23 480 30
rect 0 7 14 23
rect 466 7 480 23
rect 0 0 480 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
