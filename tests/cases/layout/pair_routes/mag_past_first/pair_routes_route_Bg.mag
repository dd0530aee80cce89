magic
tech ihp-sg13g2
magscale 1 10
timestamp 1797711989
<< metal2 >>
rect -300 1100 1150 1200
rect 1250 1100 3200 1200
<< via1 >>
rect 1150 1100 1250 1200
<< metal3 >>
rect -300 1100 3200 1200
<< end >>
