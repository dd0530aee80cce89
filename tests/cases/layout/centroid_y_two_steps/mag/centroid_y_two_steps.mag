magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< checkpaint >>
rect -1100 -1100 1780 1400
<< psubdiff >>
rect -100 -100 380 -60
rect -100 -60 -60 1200
rect 340 -60 380 1200
rect -100 1200 380 1240
use fin_dummy  dummy_1 ../../leaf
timestamp 1797711989
transform 1 0 0 0 1 0
box 0 0 80 200
use fin  A_1 ../../leaf
timestamp 1797711989
transform 1 0 100 0 1 0
box 0 0 80 200
use fin_dummy  dummy_2
timestamp 1797711989
transform 1 0 200 0 1 0
box 0 0 80 200
use fin_dummy  dummy_3
timestamp 1797711989
transform 1 0 0 0 1 300
box 0 0 80 200
use fin  B_1
timestamp 1797711989
transform 1 0 100 0 1 300
box 0 0 80 200
use fin_dummy  dummy_4
timestamp 1797711989
transform 1 0 200 0 1 300
box 0 0 80 200
use fin_dummy  dummy_5
timestamp 1797711989
transform 1 0 0 0 1 600
box 0 0 80 200
use fin  B_2
timestamp 1797711989
transform 1 0 100 0 1 600
box 0 0 80 200
use fin_dummy  dummy_6
timestamp 1797711989
transform 1 0 200 0 1 600
box 0 0 80 200
use fin_dummy  dummy_7
timestamp 1797711989
transform 1 0 0 0 1 908
box 0 0 80 200
use fin  A_2
timestamp 1797711989
transform 1 0 100 0 1 908
box 0 0 80 200
use fin_dummy  dummy_8
timestamp 1797711989
transform 1 0 200 0 1 908
box 0 0 80 200
<< labels >>
rlabel psubdiff -100 -100 -60 -60 0 VSS
port 1 nsew
<< end >>
