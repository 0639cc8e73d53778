magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2036 -2000 3894 3989
rect -1996 -2080 3884 -2000
<< metal1 >>
rect 4 -80 1884 1985
use hvn_unit_w9p000_l9p265  hvn_unit_w9p000_l9p265_0
timestamp 0
transform 1 0 0 0 1 0
box -36 0 1894 1989
<< properties >>
string generator layout/leaf.tcl
<< end >>
