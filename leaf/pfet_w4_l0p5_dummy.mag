magic
tech ihp-sg13g2
timestamp 1797717507
<< checkpaint >>
rect -11000 -11000 11000 11000
<< nwell >>
rect -90 -31 90 431
<< pmos >>
rect -25 0 25 400
<< pdiff >>
rect -59 393 -25 400
rect -59 7 -52 393
rect -36 7 -25 393
rect -59 0 -25 7
rect 25 393 59 400
rect 25 7 36 393
rect 52 7 59 393
rect 25 0 59 7
<< pdiffc >>
rect -52 7 -36 393
rect 36 7 52 393
<< poly >>
rect -15 441 15 448
rect -15 425 -8 441
rect 8 425 15 441
rect -15 418 15 425
rect -25 400 25 418
rect -25 -18 25 0
<< polycont >>
rect -8 425 8 441
<< metal1 >>
rect -13 441 13 456
rect -13 425 -8 441
rect 8 425 13 441
rect -13 420 13 425
rect -57 393 -31 398
rect -57 7 -52 393
rect -36 7 -31 393
rect -57 2 -31 7
rect 31 393 57 398
rect 31 7 36 393
rect 52 7 57 393
rect 31 2 57 7
<< end >>
