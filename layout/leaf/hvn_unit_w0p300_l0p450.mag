magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2222 2060 2226
rect -2005 2158 2065 2222
rect -2036 -1932 2154 2158
rect -2005 -1996 2065 -1932
rect -2000 -2000 2060 -1996
<< hvnmos >>
rect 0 68 60 158
<< hvndiff >>
rect 0 212 60 226
rect 0 180 14 212
rect 46 180 60 212
rect 0 158 60 180
rect 0 46 60 68
rect 0 14 14 46
rect 46 14 60 46
rect 0 0 60 14
<< hvndiffc >>
rect 14 180 46 212
rect 14 14 46 46
<< poly >>
rect -36 68 0 158
rect 60 129 154 158
rect 60 97 108 129
rect 140 97 154 129
rect 60 68 154 97
<< polycont >>
rect 108 97 140 129
<< metal1 >>
rect -5 212 65 222
rect -5 180 14 212
rect 46 180 65 212
rect -5 170 65 180
rect 104 129 144 158
rect 104 97 108 129
rect 140 97 144 129
rect 104 68 144 97
rect -5 46 65 56
rect -5 14 14 46
rect 46 14 65 46
rect -5 4 65 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
