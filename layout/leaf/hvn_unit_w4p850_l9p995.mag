magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 4067 2970 4135
rect -2036 -1932 3064 4067
rect -2000 -2000 2970 -1932
<< hvnmos >>
rect 0 68 970 2067
<< hvndiff >>
rect 0 2121 970 2135
rect 0 2089 14 2121
rect 956 2089 970 2121
rect 0 2067 970 2089
rect 0 46 970 68
rect 0 14 14 46
rect 956 14 970 46
rect 0 0 970 14
<< hvndiffc >>
rect 14 2089 956 2121
rect 14 14 956 46
<< poly >>
rect -36 68 0 2067
rect 970 1083 1064 2067
rect 970 1051 1018 1083
rect 1050 1051 1064 1083
rect 970 68 1064 1051
<< polycont >>
rect 1018 1051 1050 1083
<< metal1 >>
rect 4 2121 966 2131
rect 4 2089 14 2121
rect 956 2089 966 2121
rect 4 2079 966 2089
rect 1014 1083 1054 1112
rect 1014 1051 1018 1083
rect 1050 1051 1054 1083
rect 1014 1022 1054 1051
rect 4 46 966 56
rect 4 14 14 46
rect 956 14 966 46
rect 4 4 966 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
