magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 3907 2500 3975
rect -2036 -1932 2594 3907
rect -2000 -2000 2500 -1932
<< hvpmos >>
rect 0 68 500 1907
<< hvpdiff >>
rect 0 1961 500 1975
rect 0 1929 14 1961
rect 486 1929 500 1961
rect 0 1907 500 1929
rect 0 46 500 68
rect 0 14 14 46
rect 486 14 500 46
rect 0 0 500 14
<< hvpdiffc >>
rect 14 1929 486 1961
rect 14 14 486 46
<< poly >>
rect -36 68 0 1907
rect 500 1003 594 1907
rect 500 971 548 1003
rect 580 971 594 1003
rect 500 68 594 971
<< polycont >>
rect 548 971 580 1003
<< metal1 >>
rect 4 1961 496 1971
rect 4 1929 14 1961
rect 486 1929 496 1961
rect 4 1919 496 1929
rect 544 1003 584 1032
rect 544 971 548 1003
rect 580 971 584 1003
rect 544 942 584 971
rect 4 46 496 56
rect 4 14 14 46
rect 486 14 496 46
rect 4 4 496 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
