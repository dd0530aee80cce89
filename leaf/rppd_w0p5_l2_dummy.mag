magic
tech ihp-sg13g2
timestamp 1797714117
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
rect 0 33 286 50
rect 0 17 7 33
rect 23 17 263 33
rect 279 17 286 33
rect 0 0 286 17
<< properties >>
string MASKHINTS_EXTBLOCK -18 -18 304 68
<< end >>
