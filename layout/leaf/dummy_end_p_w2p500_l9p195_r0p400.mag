magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2036 -2000 2594 3975
rect -1996 -2080 2584 -2000
<< metal1 >>
rect 4 -80 584 1971
use hvp_unit_w2p500_l9p195  hvp_unit_w2p500_l9p195_0
timestamp 0
transform 1 0 0 0 1 0
box -36 0 594 1975
<< properties >>
string generator layout/leaf.tcl
<< end >>
