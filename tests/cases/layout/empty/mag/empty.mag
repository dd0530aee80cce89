magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< end >>
