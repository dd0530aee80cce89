magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< psubdiff >>
rect 0 0 20 40
<< end >>
