magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 9338 1030
<< hvptapdiff >>
rect 0 23 8338 30
rect 0 7 14 23
rect 8324 7 8338 23
rect 0 0 8338 7
<< hvptapdiffcont >>
rect 14 7 8324 23
<< metal1 >>
rect 0 23 8338 30
rect 0 7 14 23
rect 8324 7 8338 23
rect 0 0 8338 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
