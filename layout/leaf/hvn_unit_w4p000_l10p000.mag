magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 4068 2800 4136
rect -2036 -1932 2894 4068
rect -2000 -2000 2800 -1932
<< hvnmos >>
rect 0 68 800 2068
<< hvndiff >>
rect 0 2122 800 2136
rect 0 2090 14 2122
rect 786 2090 800 2122
rect 0 2068 800 2090
rect 0 46 800 68
rect 0 14 14 46
rect 786 14 800 46
rect 0 0 800 14
<< hvndiffc >>
rect 14 2090 786 2122
rect 14 14 786 46
<< poly >>
rect -36 68 0 2068
rect 800 1084 894 2068
rect 800 1052 848 1084
rect 880 1052 894 1084
rect 800 68 894 1052
<< polycont >>
rect 848 1052 880 1084
<< metal1 >>
rect 4 2122 796 2132
rect 4 2090 14 2122
rect 786 2090 796 2122
rect 4 2080 796 2090
rect 844 1084 884 1113
rect 844 1052 848 1084
rect 880 1052 884 1084
rect 844 1023 884 1052
rect 4 46 796 56
rect 4 14 14 46
rect 786 14 796 46
rect 4 4 796 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
