magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 3795 2300 3863
rect -2036 -1932 2394 3795
rect -2000 -2000 2300 -1932
<< hvnmos >>
rect 0 68 300 1795
<< hvndiff >>
rect 0 1849 300 1863
rect 0 1817 14 1849
rect 286 1817 300 1849
rect 0 1795 300 1817
rect 0 46 300 68
rect 0 14 14 46
rect 286 14 300 46
rect 0 0 300 14
<< hvndiffc >>
rect 14 1817 286 1849
rect 14 14 286 46
<< poly >>
rect -36 68 0 1795
rect 300 947 394 1795
rect 300 915 348 947
rect 380 915 394 947
rect 300 68 394 915
<< polycont >>
rect 348 915 380 947
<< metal1 >>
rect 4 1849 296 1859
rect 4 1817 14 1849
rect 286 1817 296 1849
rect 4 1807 296 1817
rect 344 947 384 976
rect 344 915 348 947
rect 380 915 384 947
rect 344 886 384 915
rect 4 46 296 56
rect 4 14 14 46
rect 286 14 296 46
rect 4 4 296 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
