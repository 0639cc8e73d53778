magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1018 -1000 1077 1113
rect -998 -1075 1072 -1000
<< metal1 >>
rect 2 -75 72 111
use hvn_unit_w0p300_l0p450  hvn_unit_w0p300_l0p450_0
timestamp 0
transform 1 0 0 0 1 0
box -18 0 77 113
<< properties >>
string generator layout/leaf.tcl
<< end >>
