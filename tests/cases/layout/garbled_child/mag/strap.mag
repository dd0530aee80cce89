magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< metal1 >>
rect 0 0 600 l0
<< end >>
