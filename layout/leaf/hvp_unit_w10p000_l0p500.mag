magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2168 4000 2236
rect -2036 -1932 4094 2168
rect -2000 -2000 4000 -1932
<< hvpmos >>
rect 0 68 2000 168
<< hvpdiff >>
rect 0 222 2000 236
rect 0 190 14 222
rect 1986 190 2000 222
rect 0 168 2000 190
rect 0 46 2000 68
rect 0 14 14 46
rect 1986 14 2000 46
rect 0 0 2000 14
<< hvpdiffc >>
rect 14 190 1986 222
rect 14 14 1986 46
<< poly >>
rect -36 68 0 168
rect 2000 134 2094 168
rect 2000 102 2048 134
rect 2080 102 2094 134
rect 2000 68 2094 102
<< polycont >>
rect 2048 102 2080 134
<< metal1 >>
rect 4 222 1996 232
rect 4 190 14 222
rect 1986 190 1996 222
rect 4 180 1996 190
rect 2044 134 2084 163
rect 2044 102 2048 134
rect 2080 102 2084 134
rect 2044 73 2084 102
rect 4 46 1996 56
rect 4 14 14 46
rect 1986 14 1996 46
rect 4 4 1996 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
