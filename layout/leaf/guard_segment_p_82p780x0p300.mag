magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 9278 1030
<< hvptapdiff >>
rect 0 23 8278 30
rect 0 7 14 23
rect 8264 7 8278 23
rect 0 0 8278 7
<< hvptapdiffcont >>
rect 14 7 8264 23
<< metal1 >>
rect 0 23 8278 30
rect 0 7 14 23
rect 8264 7 8278 23
rect 0 0 8278 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
