magic
tech ihp-sg13g2
magscale 1 10
timestamp 1797711989
<< metal2 >>
rect -300 600 1250 700
rect 1350 600 3200 700
<< via1 >>
rect 1250 600 1350 700
<< metal3 >>
rect -300 600 3200 700
<< end >>
