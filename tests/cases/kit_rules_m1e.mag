magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 0 0 50 300
rect 70 0 90 300
rect 1000 0 1030 300
rect 1050 0 1070 300
rect 2000 0 2050 80
rect 2070 0 2090 80
<< end >>
