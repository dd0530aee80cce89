magic
tech ihp-sg13g2
magscale 1 10
timestamp 1797711989
<< metal2 >>
rect -300 200 1050 300
rect 1150 200 3200 300
<< via1 >>
rect 1050 200 1150 300
<< metal3 >>
rect -300 200 3200 300
<< end >>
