magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2036 -2000 3064 4135
rect -1996 -2080 3054 -2000
<< metal1 >>
rect 4 -80 1054 2131
use hvn_unit_w4p850_l9p995  hvn_unit_w4p850_l9p995_0
timestamp 0
transform 1 0 0 0 1 0
box -36 0 1064 2135
<< properties >>
string generator layout/leaf.tcl
<< end >>
