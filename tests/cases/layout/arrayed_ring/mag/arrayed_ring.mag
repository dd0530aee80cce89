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
use tap_tile  ring_1 ../../leaf
array 0 38 20 0 0 40
timestamp 1797711989
transform 1 0 -100 0 1 -100
box 0 0 20 40
use tap_tile  ring_2
array 0 38 20 0 0 40
timestamp 1797711989
transform 1 0 -100 0 1 260
box 0 0 20 40
use tap_tile  ring_3
array 0 15 20 0 0 40
timestamp 1797711989
transform 0 -1 -60 1 0 -60
box 0 0 20 40
use tap_tile  ring_4
array 0 15 20 0 0 40
timestamp 1797711989
transform 0 -1 680 1 0 -60
box 0 0 20 40
<< labels >>
rlabel psubdiff -100 -100 -60 -60 0 VSS
port 1 nsew
<< end >>
