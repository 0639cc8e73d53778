magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 4068 2200 4136
rect -2036 -1932 2294 4068
rect -2000 -2000 2200 -1932
<< hvnmos >>
rect 0 68 200 2068
<< hvndiff >>
rect 0 2122 200 2136
rect 0 2090 14 2122
rect 186 2090 200 2122
rect 0 2068 200 2090
rect 0 46 200 68
rect 0 14 14 46
rect 186 14 200 46
rect 0 0 200 14
<< hvndiffc >>
rect 14 2090 186 2122
rect 14 14 186 46
<< poly >>
rect -36 68 0 2068
rect 200 1084 294 2068
rect 200 1052 248 1084
rect 280 1052 294 1084
rect 200 68 294 1052
<< polycont >>
rect 248 1052 280 1084
<< metal1 >>
rect 4 2122 196 2132
rect 4 2090 14 2122
rect 186 2090 196 2122
rect 4 2080 196 2090
rect 244 1084 284 1113
rect 244 1052 248 1084
rect 280 1052 284 1084
rect 244 1023 284 1052
rect 4 46 196 56
rect 4 14 14 46
rect 186 14 196 46
rect 4 4 196 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
