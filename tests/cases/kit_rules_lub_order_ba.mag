magic
tech ihp-sg13g2
timestamp 0
<< hvndiff >>
rect 0 500 1000 700
rect 0 0 3000 200
<< hvpsubdiff >>
rect 3050 0 3100 200
rect -100 0 -50 200
<< hvpsubdiffcont >>
rect 3067 92 3083 108
rect -83 92 -67 108
<< end >>
