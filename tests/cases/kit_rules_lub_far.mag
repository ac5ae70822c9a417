magic
tech ihp-sg13g2
timestamp 0
<< hvndiff >>
rect 0 0 2400 200
<< hvpsubdiff >>
rect -100 0 -50 200
<< hvpsubdiffcont >>
rect -83 92 -67 108
<< end >>
