magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1018 -1000 1147 2068
rect -998 -1075 1142 -1000
<< metal1 >>
rect 2 -75 142 1066
use hvn_unit_w1p000_l10p000  hvn_unit_w1p000_l10p000_0
timestamp 0
transform 1 0 0 0 1 0
box -18 0 147 1068
<< properties >>
string generator layout/leaf.tcl
<< end >>
