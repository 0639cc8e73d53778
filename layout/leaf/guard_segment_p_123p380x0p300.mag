magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 13338 1030
<< hvptapdiff >>
rect 0 23 12338 30
rect 0 7 14 23
rect 12324 7 12338 23
rect 0 0 12338 7
<< hvptapdiffcont >>
rect 14 7 12324 23
<< metal1 >>
rect 0 23 12338 30
rect 0 7 14 23
rect 12324 7 12338 23
rect 0 0 12338 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
