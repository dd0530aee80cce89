magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< checkpaint >>
rect -1100 -1100 1780 1400
<< psubdiff >>
rect -100 -100 290 -60
rect 310 -100 680 -60
rect -100 -60 -60 260
rect 640 -60 680 260
rect -100 260 680 300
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
use pair_routes_route_Ad  route_Ad
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 40 640 60
use pair_routes_route_As  route_As
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 120 640 140
use pair_routes_route_Ag  route_Ag
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 220 640 240
use pair_routes_route_Bd  route_Bd
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 40 640 60
use pair_routes_route_Bs  route_Bs
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 120 640 140
use pair_routes_route_Bg  route_Bg
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 220 640 240
<< labels >>
rlabel psubdiff -100 -100 -60 -60 0 VSS
port 1 nsew
rlabel metal3 600 40 640 60 0 OUTP
rlabel metal3 600 120 640 140 0 TAIL
rlabel metal3 600 220 640 240 0 INP
rlabel metal3 600 40 640 60 0 OUTN
rlabel metal3 600 220 640 240 0 INN
<< end >>
