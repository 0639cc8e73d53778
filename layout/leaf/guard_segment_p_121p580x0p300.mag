magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 13158 1030
<< hvptapdiff >>
rect 0 23 12158 30
rect 0 7 14 23
rect 12144 7 12158 23
rect 0 0 12158 7
<< hvptapdiffcont >>
rect 14 7 12144 23
<< metal1 >>
rect 0 23 12158 30
rect 0 7 14 23
rect 12144 7 12158 23
rect 0 0 12158 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
