magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2060 23671
<< hvptapdiff >>
rect 0 21643 60 21671
rect 0 28 14 21643
rect 46 28 60 21643
rect 0 0 60 28
<< hvptapdiffcont >>
rect 14 28 46 21643
<< metal1 >>
rect 0 21643 60 21671
rect 0 28 14 21643
rect 46 28 60 21643
rect 0 0 60 28
<< properties >>
string generator layout/leaf.tcl
<< end >>
