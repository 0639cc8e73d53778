magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 3068 2400 3136
rect -2036 -1932 2494 3068
rect -2000 -2000 2400 -1932
<< hvpmos >>
rect 0 68 400 1068
<< hvpdiff >>
rect 0 1122 400 1136
rect 0 1090 14 1122
rect 386 1090 400 1122
rect 0 1068 400 1090
rect 0 46 400 68
rect 0 14 14 46
rect 386 14 400 46
rect 0 0 400 14
<< hvpdiffc >>
rect 14 1090 386 1122
rect 14 14 386 46
<< poly >>
rect -36 68 0 1068
rect 400 584 494 1068
rect 400 552 448 584
rect 480 552 494 584
rect 400 68 494 552
<< polycont >>
rect 448 552 480 584
<< metal1 >>
rect 4 1122 396 1132
rect 4 1090 14 1122
rect 386 1090 396 1122
rect 4 1080 396 1090
rect 444 584 484 613
rect 444 552 448 584
rect 480 552 484 584
rect 444 523 484 552
rect 4 46 396 56
rect 4 14 14 46
rect 386 14 396 46
rect 4 4 396 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
