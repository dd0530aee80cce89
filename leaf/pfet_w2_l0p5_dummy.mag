magic
tech ihp-sg13g2
timestamp 1797717507
<< checkpaint >>
rect -11000 -11000 11000 11000
<< nwell >>
rect -90 -31 90 231
<< pmos >>
rect -25 0 25 200
<< pdiff >>
rect -59 193 -25 200
rect -59 7 -52 193
rect -36 7 -25 193
rect -59 0 -25 7
rect 25 193 59 200
rect 25 7 36 193
rect 52 7 59 193
rect 25 0 59 7
<< pdiffc >>
rect -52 7 -36 193
rect 36 7 52 193
<< poly >>
rect -15 241 15 248
rect -15 225 -8 241
rect 8 225 15 241
rect -15 218 15 225
rect -25 200 25 218
rect -25 -18 25 0
<< polycont >>
rect -8 225 8 241
<< metal1 >>
rect -13 241 13 256
rect -13 225 -8 241
rect 8 225 13 241
rect -13 220 13 225
rect -57 193 -31 198
rect -57 7 -52 193
rect -36 7 -31 193
rect -57 2 -31 7
rect 31 193 57 198
rect 31 7 36 193
rect 52 7 57 193
rect 31 2 57 7
<< end >>
