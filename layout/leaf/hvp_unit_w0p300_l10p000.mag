magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 4132 2060 4136
rect -2005 4068 2065 4132
rect -2036 -1932 2154 4068
rect -2005 -1996 2065 -1932
rect -2000 -2000 2060 -1996
<< hvpmos >>
rect 0 68 60 2068
<< hvpdiff >>
rect 0 2122 60 2136
rect 0 2090 14 2122
rect 46 2090 60 2122
rect 0 2068 60 2090
rect 0 46 60 68
rect 0 14 14 46
rect 46 14 60 46
rect 0 0 60 14
<< hvpdiffc >>
rect 14 2090 46 2122
rect 14 14 46 46
<< poly >>
rect -36 68 0 2068
rect 60 1084 154 2068
rect 60 1052 108 1084
rect 140 1052 154 1084
rect 60 68 154 1052
<< polycont >>
rect 108 1052 140 1084
<< metal1 >>
rect -5 2122 65 2132
rect -5 2090 14 2122
rect 46 2090 65 2122
rect -5 2080 65 2090
rect 104 1084 144 1113
rect 104 1052 108 1084
rect 140 1052 144 1084
rect 104 1023 144 1052
rect -5 46 65 56
rect -5 14 14 46
rect 46 14 65 46
rect -5 4 65 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
