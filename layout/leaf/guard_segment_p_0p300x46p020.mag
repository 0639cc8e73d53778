magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1030 5602
<< hvptapdiff >>
rect 0 4588 30 4602
rect 0 14 7 4588
rect 23 14 30 4588
rect 0 0 30 14
<< hvptapdiffcont >>
rect 7 14 23 4588
<< metal1 >>
rect 0 4588 30 4602
rect 0 14 7 4588
rect 23 14 30 4588
rect 0 0 30 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
