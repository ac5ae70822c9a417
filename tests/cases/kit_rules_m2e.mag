magic
tech ihp-sg13g2
timestamp 0
<< metal2 >>
rect 0 0 300 50
rect 0 72 300 92
rect 1000 0 1300 50
rect 1000 75 1300 95
<< end >>
