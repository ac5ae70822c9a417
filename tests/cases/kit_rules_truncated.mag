magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 0 0 50 300
rect 70 0 90 300
