magic
tech ihp-sg13g2
timestamp 1797711989
<< ndiff >>
rect 0 0 40 200
<< end >>
