magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< checkpaint >>
rect -1100 -1100 1780 1400
<< psubdiff >>
rect -100 -100 290 -60
rect -100 -60 -60 260
rect 640 -60 680 260
rect -100 260 680 300
rect -200 -200 780 -160
rect -200 -160 -160 360
rect 740 -160 780 360
rect -200 360 780 400
<< psubdiffcont >>
rect 290 -100 310 -60
use fin_dummy  dummy_1 ../../leaf
timestamp 1797711989
transform 1 0 0 0 1 0
box 0 0 80 200
use fin  A_1 ../../leaf
timestamp 1797711989
transform 1 0 100 0 1 0
box 0 0 80 200
use fin  B_1
timestamp 1797711989
transform -1 0 280 0 1 0
box 0 0 80 200
use fin  B_2
timestamp 1797711989
transform -1 0 380 0 1 0
box 0 0 80 200
use fin  A_2
timestamp 1797711989
transform 1 0 400 0 1 0
box 0 0 80 200
use fin_dummy  dummy_2
timestamp 1797711989
transform 1 0 500 0 1 0
box 0 0 80 200
<< labels >>
rlabel psubdiff -100 -100 -60 -60 0 VSS
port 1 nsew
<< end >>
