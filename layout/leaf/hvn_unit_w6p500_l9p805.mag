magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 4029 3300 4097
rect -2036 -1932 3394 4029
rect -2000 -2000 3300 -1932
<< hvnmos >>
rect 0 68 1300 2029
<< hvndiff >>
rect 0 2083 1300 2097
rect 0 2051 14 2083
rect 1286 2051 1300 2083
rect 0 2029 1300 2051
rect 0 46 1300 68
rect 0 14 14 46
rect 1286 14 1300 46
rect 0 0 1300 14
<< hvndiffc >>
rect 14 2051 1286 2083
rect 14 14 1286 46
<< poly >>
rect -36 68 0 2029
rect 1300 1064 1394 2029
rect 1300 1032 1348 1064
rect 1380 1032 1394 1064
rect 1300 68 1394 1032
<< polycont >>
rect 1348 1032 1380 1064
<< metal1 >>
rect 4 2083 1296 2093
rect 4 2051 14 2083
rect 1286 2051 1296 2083
rect 4 2041 1296 2051
rect 1344 1064 1384 1093
rect 1344 1032 1348 1064
rect 1380 1032 1384 1064
rect 1344 1003 1384 1032
rect 4 46 1296 56
rect 4 14 14 46
rect 1286 14 1296 46
rect 4 4 1296 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
