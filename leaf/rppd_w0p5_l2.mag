magic
tech ihp-sg13g2
timestamp 1797711989
<< checkpaint >>
rect -11000 -11000 11000 11000
<< poly >>
rect 0 33 43 50
rect 0 17 7 33
rect 23 17 43 33
rect 0 0 43 17
rect 243 33 286 50
rect 243 17 263 33
rect 279 17 286 33
rect 243 0 286 17
<< polycont >>
rect 7 17 23 33
rect 263 17 279 33
<< ppolyres >>
rect 43 0 243 50
<< metal1 >>
rect 0 33 30 50
rect 0 17 7 33
rect 23 17 30 33
rect 0 0 30 17
rect 256 33 286 50
rect 256 17 263 33
rect 279 17 286 33
rect 256 0 286 17
<< labels >>
rlabel polycont 15 25 15 25 0 plus
port 1 nsew
rlabel polycont 271 25 271 25 0 minus
port 2 nsew
<< properties >>
string MASKHINTS_EXTBLOCK -18 -18 304 68
<< end >>
