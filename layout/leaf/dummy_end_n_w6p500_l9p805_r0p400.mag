magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2036 -2000 3394 4097
rect -1996 -2080 3384 -2000
<< metal1 >>
rect 4 -80 1384 2093
use hvn_unit_w6p500_l9p805  hvn_unit_w6p500_l9p805_0
timestamp 0
transform 1 0 0 0 1 0
box -36 0 1394 2097
<< properties >>
string generator layout/leaf.tcl
<< end >>
