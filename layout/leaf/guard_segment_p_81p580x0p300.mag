magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 9158 1030
<< hvptapdiff >>
rect 0 23 8158 30
rect 0 7 14 23
rect 8144 7 8158 23
rect 0 0 8158 7
<< hvptapdiffcont >>
rect 14 7 8144 23
<< metal1 >>
rect 0 23 8158 30
rect 0 7 14 23
rect 8144 7 8158 23
rect 0 0 8158 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
