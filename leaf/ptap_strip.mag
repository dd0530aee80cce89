magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< checkpaint >>
rect -22000 -22000 22000 22000
<< psubdiff >>
rect 0 46 102 60
rect 0 14 35 46
rect 67 14 102 46
rect 0 0 102 14
<< psubdiffcont >>
rect 35 14 67 46
<< metal1 >>
rect 0 46 102 60
rect 0 14 35 46
rect 67 14 102 46
rect 0 0 102 14
<< end >>
