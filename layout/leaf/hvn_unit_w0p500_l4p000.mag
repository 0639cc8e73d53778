magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2868 2100 2936
rect -2036 -1932 2194 2868
rect -2000 -2000 2100 -1932
<< hvnmos >>
rect 0 68 100 868
<< hvndiff >>
rect 0 922 100 936
rect 0 890 14 922
rect 86 890 100 922
rect 0 868 100 890
rect 0 46 100 68
rect 0 14 14 46
rect 86 14 100 46
rect 0 0 100 14
<< hvndiffc >>
rect 14 890 86 922
rect 14 14 86 46
<< poly >>
rect -36 68 0 868
rect 100 484 194 868
rect 100 452 148 484
rect 180 452 194 484
rect 100 68 194 452
<< polycont >>
rect 148 452 180 484
<< metal1 >>
rect 4 922 96 932
rect 4 890 14 922
rect 86 890 96 922
rect 4 880 96 890
rect 144 484 184 513
rect 144 452 148 484
rect 180 452 184 484
rect 144 423 184 452
rect 4 46 96 56
rect 4 14 14 46
rect 86 14 96 46
rect 4 4 96 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
