magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 4068 2400 4136
rect -2036 -1932 2494 4068
rect -2000 -2000 2400 -1932
<< hvnmos >>
rect 0 68 400 2068
<< hvndiff >>
rect 0 2122 400 2136
rect 0 2090 14 2122
rect 386 2090 400 2122
rect 0 2068 400 2090
rect 0 46 400 68
rect 0 14 14 46
rect 386 14 400 46
rect 0 0 400 14
<< hvndiffc >>
rect 14 2090 386 2122
rect 14 14 386 46
<< poly >>
rect -36 68 0 2068
rect 400 1084 494 2068
rect 400 1052 448 1084
rect 480 1052 494 1084
rect 400 68 494 1052
<< polycont >>
rect 448 1052 480 1084
<< metal1 >>
rect 4 2122 396 2132
rect 4 2090 14 2122
rect 386 2090 396 2122
rect 4 2080 396 2090
rect 444 1084 484 1113
rect 444 1052 448 1084
rect 480 1052 484 1084
rect 444 1023 484 1052
rect 4 46 396 56
rect 4 14 14 46
rect 386 14 396 46
rect 4 4 396 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
