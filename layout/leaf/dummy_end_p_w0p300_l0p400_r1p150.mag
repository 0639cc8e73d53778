magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1018 -1000 1077 1108
rect -998 -1115 1072 -1000
<< metal1 >>
rect 2 -115 72 106
use hvp_unit_w0p300_l0p400  hvp_unit_w0p300_l0p400_0
timestamp 0
transform 1 0 0 0 1 0
box -18 0 77 108
<< properties >>
string generator layout/leaf.tcl
<< end >>
