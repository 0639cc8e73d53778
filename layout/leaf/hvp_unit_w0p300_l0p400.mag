magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2212 2060 2216
rect -2005 2153 2065 2212
rect -2005 2148 2144 2153
rect -2036 -1932 2154 2148
rect -2005 -1937 2144 -1932
rect -2005 -1996 2065 -1937
rect -2000 -2000 2060 -1996
<< hvpmos >>
rect 0 68 60 148
<< hvpdiff >>
rect 0 202 60 216
rect 0 170 14 202
rect 46 170 60 202
rect 0 148 60 170
rect 0 46 60 68
rect 0 14 14 46
rect 46 14 60 46
rect 0 0 60 14
<< hvpdiffc >>
rect 14 170 46 202
rect 14 14 46 46
<< poly >>
rect -36 68 0 148
rect 60 124 154 148
rect 60 92 108 124
rect 140 92 154 124
rect 60 68 154 92
<< polycont >>
rect 108 92 140 124
<< metal1 >>
rect -5 202 65 212
rect -5 170 14 202
rect 46 170 65 202
rect -5 160 65 170
rect 104 124 144 153
rect 104 92 108 124
rect 140 92 144 124
rect 104 63 144 92
rect -5 46 65 56
rect -5 14 14 46
rect 46 14 65 46
rect -5 4 65 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
