magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1062 -1062 7780 1092
<< nwell >>
rect -62 -62 6780 92
<< hvntapdiff >>
rect 0 23 6718 30
rect 0 7 14 23
rect 6704 7 6718 23
rect 0 0 6718 7
<< hvntapdiffcont >>
rect 14 7 6704 23
<< metal1 >>
rect 0 23 6718 30
rect 0 7 14 23
rect 6704 7 6718 23
rect 0 0 6718 7
<< properties >>
string generator layout/leaf.tcl
<< end >>
