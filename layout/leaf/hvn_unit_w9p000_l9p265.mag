magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 3921 3800 3989
rect -2036 -1932 3894 3921
rect -2000 -2000 3800 -1932
<< hvnmos >>
rect 0 68 1800 1921
<< hvndiff >>
rect 0 1975 1800 1989
rect 0 1943 14 1975
rect 1786 1943 1800 1975
rect 0 1921 1800 1943
rect 0 46 1800 68
rect 0 14 14 46
rect 1786 14 1800 46
rect 0 0 1800 14
<< hvndiffc >>
rect 14 1943 1786 1975
rect 14 14 1786 46
<< poly >>
rect -36 68 0 1921
rect 1800 1010 1894 1921
rect 1800 978 1848 1010
rect 1880 978 1894 1010
rect 1800 68 1894 978
<< polycont >>
rect 1848 978 1880 1010
<< metal1 >>
rect 4 1975 1796 1985
rect 4 1943 14 1975
rect 1786 1943 1796 1975
rect 4 1933 1796 1943
rect 1844 1010 1884 1039
rect 1844 978 1848 1010
rect 1880 978 1884 1010
rect 1844 949 1884 978
rect 4 46 1796 56
rect 4 14 14 46
rect 1786 14 1796 46
rect 4 4 1796 14
<< properties >>
string generator layout/leaf.tcl
<< end >>
