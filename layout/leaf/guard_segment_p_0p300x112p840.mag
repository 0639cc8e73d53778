magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1030 12284
<< hvptapdiff >>
rect 0 11270 30 11284
rect 0 14 7 11270
rect 23 14 30 11270
rect 0 0 30 14
<< hvptapdiffcont >>
rect 7 14 23 11270
<< metal1 >>
rect 0 11270 30 11284
rect 0 14 7 11270
rect 23 14 30 11270
rect 0 0 30 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
