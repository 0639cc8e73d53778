magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2060 20981
<< hvptapdiff >>
rect 0 18953 60 18981
rect 0 28 14 18953
rect 46 28 60 18953
rect 0 0 60 28
<< hvptapdiffcont >>
rect 14 28 46 18953
<< metal1 >>
rect 0 18953 60 18981
rect 0 28 14 18953
rect 46 28 60 18953
rect 0 0 60 28
<< properties >>
string generator layout/leaf.tcl
<< end >>
