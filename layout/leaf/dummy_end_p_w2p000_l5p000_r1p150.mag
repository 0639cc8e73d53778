magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1018 -1000 1247 1568
rect -998 -1115 1242 -1000
<< metal1 >>
rect 2 -115 242 566
use hvp_unit_w2p000_l5p000  hvp_unit_w2p000_l5p000_0
timestamp 0
transform 1 0 0 0 1 0
box -18 0 247 568
<< properties >>
string generator layout/leaf.tcl
<< end >>
