magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1030 5560
<< hvptapdiff >>
rect 0 4546 30 4560
rect 0 14 7 4546
rect 23 14 30 4546
rect 0 0 30 14
<< hvptapdiffcont >>
rect 7 14 23 4546
<< metal1 >>
rect 0 4546 30 4560
rect 0 14 7 4546
rect 23 14 30 4546
rect 0 0 30 14
<< end >>
