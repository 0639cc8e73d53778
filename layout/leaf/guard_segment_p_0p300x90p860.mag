magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1030 10086
<< hvptapdiff >>
rect 0 9072 30 9086
rect 0 14 7 9072
rect 23 14 30 9072
rect 0 0 30 14
<< hvptapdiffcont >>
rect 7 14 23 9072
<< metal1 >>
rect 0 9072 30 9086
rect 0 14 7 9072
rect 23 14 30 9072
rect 0 0 30 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
