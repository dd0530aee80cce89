magic
tech ihp-sg13g2
timestamp 1797711989
use cap  A_1 ../../leaf
timestamp 1797711989
transform 1 0 0 0 1 0
box 0 0 100 100
use cap  B_1
timestamp 1797711989
transform 1 0 120 0 1 0
box 0 0 100 100
use cap  B_2
timestamp 1797711989
transform 1 0 240 0 1 0
box 0 0 100 100
use cap  A_2
timestamp 1797711989
transform 1 0 0 0 1 120
box 0 0 100 100
use cap  B_3
timestamp 1797711989
transform 1 0 120 0 1 120
box 0 0 100 100
use cap  B_4
timestamp 1797711989
transform 1 0 240 0 1 120
box 0 0 100 100
<< end >>
