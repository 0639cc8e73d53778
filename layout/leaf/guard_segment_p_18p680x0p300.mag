magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 2868 1030
<< hvptapdiff >>
rect 0 23 1868 30
rect 0 7 14 23
rect 1854 7 1868 23
rect 0 0 1868 7
<< hvptapdiffcont >>
rect 14 7 1854 23
<< metal1 >>
rect 0 23 1868 30
rect 0 7 14 23
rect 1854 7 1868 23
rect 0 0 1868 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
