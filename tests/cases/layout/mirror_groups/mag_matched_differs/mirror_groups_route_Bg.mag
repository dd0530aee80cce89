magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< metal2 >>
rect -60 220 130 240
rect 150 220 740 240
<< via1 >>
rect 130 220 150 240
<< metal3 >>
rect -60 220 740 240
<< end >>
