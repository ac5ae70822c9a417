magic
tech ihp-sg13g2
timestamp 0
<< hvndiff >>
rect 0 0 1200 200
<< hvpsubdiff >>
rect -100 0 -50 200
<< hvpsubdiffcont >>
rect -83 92 -67 108
<< metal1 >>
rect 0 500 50 800
rect 75 500 95 800
<< metal2 >>
rect 0 1000 50 1300
rect 75 1000 95 1300
<< metal3 >>
rect 2000 0 3200 1200
rect 3270 0 3290 1200
<< metal7 >>
rect 5000 0 5600 6000
rect 6120 0 6320 6000
<< end >>
