magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< metal2 >>
rect -60 120 250 140
rect 270 120 740 140
<< via1 >>
rect 250 120 270 140
<< metal3 >>
rect -60 120 740 140
<< end >>
