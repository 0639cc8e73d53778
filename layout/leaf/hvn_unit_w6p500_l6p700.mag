magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 3408 3300 3476
rect -2036 -1932 3394 3408
rect -2000 -2000 3300 -1932
<< hvnmos >>
rect 0 68 1300 1408
<< hvndiff >>
rect 0 1462 1300 1476
rect 0 1430 14 1462
rect 1286 1430 1300 1462
rect 0 1408 1300 1430
rect 0 46 1300 68
rect 0 14 14 46
rect 1286 14 1300 46
rect 0 0 1300 14
<< hvndiffc >>
rect 14 1430 1286 1462
rect 14 14 1286 46
<< poly >>
rect -36 68 0 1408
rect 1300 754 1394 1408
rect 1300 722 1348 754
rect 1380 722 1394 754
rect 1300 68 1394 722
<< polycont >>
rect 1348 722 1380 754
<< metal1 >>
rect 4 1462 1296 1472
rect 4 1430 14 1462
rect 1286 1430 1296 1462
rect 4 1420 1296 1430
rect 1344 754 1384 783
rect 1344 722 1348 754
rect 1380 722 1384 754
rect 1344 693 1384 722
rect 4 46 1296 56
rect 4 14 14 46
rect 1286 14 1296 46
rect 4 4 1296 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
