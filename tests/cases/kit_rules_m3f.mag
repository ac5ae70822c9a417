magic
tech ihp-sg13g2
timestamp 0
<< metal3 >>
rect 0 0 1200 1200
rect 1240 0 1260 1200
rect 2000 0 2900 1200
rect 2930 0 2950 1200
<< end >>
