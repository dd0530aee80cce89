magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< metal2 >>
rect -60 220 230 240
rect 250 220 740 240
<< via1 >>
rect 230 220 250 240
<< metal3 >>
rect -60 220 740 240
<< end >>
