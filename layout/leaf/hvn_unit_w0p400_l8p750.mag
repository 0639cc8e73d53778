magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 3818 2080 3886
rect -2036 -1932 2174 3818
rect -2000 -2000 2080 -1932
<< hvnmos >>
rect 0 68 80 1818
<< hvndiff >>
rect 0 1872 80 1886
rect 0 1840 14 1872
rect 66 1840 80 1872
rect 0 1818 80 1840
rect 0 46 80 68
rect 0 14 14 46
rect 66 14 80 46
rect 0 0 80 14
<< hvndiffc >>
rect 14 1840 66 1872
rect 14 14 66 46
<< poly >>
rect -36 68 0 1818
rect 80 959 174 1818
rect 80 927 128 959
rect 160 927 174 959
rect 80 68 174 927
<< polycont >>
rect 128 927 160 959
<< metal1 >>
rect 4 1872 76 1882
rect 4 1840 14 1872
rect 66 1840 76 1872
rect 4 1830 76 1840
rect 124 959 164 988
rect 124 927 128 959
rect 160 927 164 959
rect 124 898 164 927
rect 4 46 76 56
rect 4 14 14 46
rect 66 14 76 46
rect 4 4 76 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
