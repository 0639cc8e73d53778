magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1018 -1000 1697 1738
rect -998 -1040 1692 -1000
<< metal1 >>
rect 2 -40 692 736
use hvn_unit_w6p500_l6p700  hvn_unit_w6p500_l6p700_0
timestamp 0
transform 1 0 0 0 1 0
box -18 0 697 738
<< properties >>
string generator layout/leaf.tcl
<< end >>
