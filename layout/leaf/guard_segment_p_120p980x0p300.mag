magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 13098 1030
<< hvptapdiff >>
rect 0 23 12098 30
rect 0 7 14 23
rect 12084 7 12098 23
rect 0 0 12098 7
<< hvptapdiffcont >>
rect 14 7 12084 23
<< metal1 >>
rect 0 23 12098 30
rect 0 7 14 23
rect 12084 7 12098 23
rect 0 0 12098 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
