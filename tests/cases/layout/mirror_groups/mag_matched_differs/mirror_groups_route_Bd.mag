magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< metal2 >>
rect -60 40 110 60
rect 130 40 740 60
<< via1 >>
rect 110 40 130 60
<< metal3 >>
rect -60 40 740 60
<< end >>
