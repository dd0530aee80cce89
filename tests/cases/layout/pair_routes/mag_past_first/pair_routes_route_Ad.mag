magic
tech ihp-sg13g2
magscale 1 10
timestamp 1797711989
<< metal2 >>
rect -300 200 550 300
rect 650 200 3206 300
<< via1 >>
rect 550 200 650 300
<< metal3 >>
rect -300 200 3200 300
<< end >>
