magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 4068 4000 4136
rect -2036 -1932 4094 4068
rect -2000 -2000 4000 -1932
<< hvnmos >>
rect 0 68 2000 2068
<< hvndiff >>
rect 0 2122 2000 2136
rect 0 2090 14 2122
rect 1986 2090 2000 2122
rect 0 2068 2000 2090
rect 0 46 2000 68
rect 0 14 14 46
rect 1986 14 2000 46
rect 0 0 2000 14
<< hvndiffc >>
rect 14 2090 1986 2122
rect 14 14 1986 46
<< poly >>
rect -36 68 0 2068
rect 2000 1084 2094 2068
rect 2000 1052 2048 1084
rect 2080 1052 2094 1084
rect 2000 68 2094 1052
<< polycont >>
rect 2048 1052 2080 1084
<< metal1 >>
rect 4 2122 1996 2132
rect 4 2090 14 2122
rect 1986 2090 1996 2122
rect 4 2080 1996 2090
rect 2044 1084 2084 1113
rect 2044 1052 2048 1084
rect 2080 1052 2084 1084
rect 2044 1023 2084 1052
rect 4 46 1996 56
rect 4 14 14 46
rect 1986 14 1996 46
rect 4 4 1996 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
