magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< checkpaint >>
rect -1100 -1100 1780 1400
use fin_dummy  dummy_1 ../../leaf
timestamp 1797711989
transform 1 0 0 0 1 0
box 0 0 80 200
use fin  A_1 ../../leaf
timestamp 1797711989
transform 1 0 100 0 1 0
box 0 0 80 200
use fin  A_2
timestamp 1797711989
transform 1 0 200 0 1 0
box 0 0 80 200
use fin_dummy  dummy_2
timestamp 1797711989
transform 1 0 300 0 1 0
box 0 0 80 200
use fin_long_dummy  dummy_3 ../../leaf
timestamp 1797711989
transform 1 0 0 0 1 400
box 0 0 80 400
use fin_long  B_1 ../../leaf
timestamp 1797711989
transform 1 0 100 0 1 400
box 0 0 80 400
use fin_long  B_2
timestamp 1797711989
transform 1 0 200 0 1 400
box 0 0 80 400
use fin_long_dummy  dummy_4
timestamp 1797711989
transform 1 0 300 0 1 400
box 0 0 80 400
<< end >>
