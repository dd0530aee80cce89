magic
tech ihp-sg13g2
timestamp 1797711989
<< checkpaint >>
rect -1000 -1000 1040 1100
<< ndiff >>
rect 0 0 40 100
<< metal1 >>
rect 0 40 40 60
<< end >>
