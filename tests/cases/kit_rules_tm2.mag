magic
tech ihp-sg13g2
timestamp 0
<< metal7 >>
rect 0 0 600 6000
rect 1000 0 1200 6000
rect 3000 0 3600 4000
rect 4000 0 4200 4000
<< end >>
