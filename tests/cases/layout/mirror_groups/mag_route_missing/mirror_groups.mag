magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797711989
<< checkpaint >>
rect -1100 -1100 1880 1400
<< psubdiff >>
rect -100 -100 340 -60
rect 360 -100 780 -60
rect -100 -60 -60 260
rect 740 -60 780 260
rect -100 260 780 300
<< psubdiffcont >>
rect 340 -100 360 -60
use fin_dummy  dummy_1 ../../leaf
timestamp 1797711989
transform 1 0 0 0 1 0
box 0 0 80 200
use fin  B_1 ../../leaf
timestamp 1797711989
transform 1 0 100 0 1 0
box 0 0 80 200
use fin  C_1
timestamp 1797711989
transform 1 0 200 0 1 0
box 0 0 80 200
use fin  A_1
timestamp 1797711989
transform 1 0 300 0 1 0
box 0 0 80 200
use fin  C_2
timestamp 1797711989
transform 1 0 400 0 1 0
box 0 0 80 200
use fin  B_2
timestamp 1797711989
transform 1 0 500 0 1 0
box 0 0 80 200
use fin_dummy  dummy_2
timestamp 1797711989
transform 1 0 600 0 1 0
box 0 0 80 200
use mirror_groups_route_Ad  route_Ad
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 40 740 60
use mirror_groups_route_As  route_As
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 120 740 140
use mirror_groups_route_Ag  route_Ag
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 220 740 240
use mirror_groups_route_Bd  route_Bd
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 40 740 60
use mirror_groups_route_Bs  route_Bs
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 120 740 140
use mirror_groups_route_Bg  route_Bg
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 220 740 240
use mirror_groups_route_Cd  route_Cd
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 40 740 60
use mirror_groups_route_Cs  route_Cs
timestamp 1797711989
transform 1 0 0 0 1 0
box -60 120 740 140
<< labels >>
rlabel psubdiff -100 -100 -60 -60 0 VSS
port 1 nsew
rlabel metal3 700 40 740 60 0 BIAS
rlabel metal3 700 40 740 60 0 OUTN
rlabel metal3 700 40 740 60 0 OUTP
rlabel metal3 700 220 740 240 0 BIAS
rlabel metal3 700 120 740 140 0 SRC
<< end >>
