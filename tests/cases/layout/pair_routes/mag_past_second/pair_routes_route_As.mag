magic
tech ihp-sg13g2
magscale 1 10
timestamp 1797711989
<< metal2 >>
rect -300 600 750 700
rect 850 600 3200 700
<< via1 >>
rect 750 600 850 700
<< metal3 >>
rect -300 600 3200 700
<< end >>
