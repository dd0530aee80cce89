magic
tech ihp-sg13g2
timestamp 1797711989
<< metal5 >>
rect 0 0 100 100
<< mimcap >>
rect 10 10 90 90
<< end >>
