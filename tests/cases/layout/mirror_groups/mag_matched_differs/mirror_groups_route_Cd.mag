magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< metal2 >>
rect -60 40 210 60
rect 230 40 742 60
<< via1 >>
rect 210 40 230 60
<< metal3 >>
rect -60 40 740 60
<< end >>
