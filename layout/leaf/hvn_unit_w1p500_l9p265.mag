magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 3921 2300 3989
rect -2036 -1932 2394 3921
rect -2000 -2000 2300 -1932
<< hvnmos >>
rect 0 68 300 1921
<< hvndiff >>
rect 0 1975 300 1989
rect 0 1943 14 1975
rect 286 1943 300 1975
rect 0 1921 300 1943
rect 0 46 300 68
rect 0 14 14 46
rect 286 14 300 46
rect 0 0 300 14
<< hvndiffc >>
rect 14 1943 286 1975
rect 14 14 286 46
<< poly >>
rect -36 68 0 1921
rect 300 1010 394 1921
rect 300 978 348 1010
rect 380 978 394 1010
rect 300 68 394 978
<< polycont >>
rect 348 978 380 1010
<< metal1 >>
rect 4 1975 296 1985
rect 4 1943 14 1975
rect 286 1943 296 1975
rect 4 1933 296 1943
rect 344 1010 384 1039
rect 344 978 348 1010
rect 380 978 384 1010
rect 344 949 384 978
rect 4 46 296 56
rect 4 14 14 46
rect 286 14 296 46
rect 4 4 296 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
