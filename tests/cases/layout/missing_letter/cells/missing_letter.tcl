name missing_letter
kit ihp-sg13g2
kind pair
leaf nfet
devices {
    A {name M1 fingers 2 W 1 L 0.13 d OUTP g INP s TAIL b VSS}
    B {name M2 fingers 2 W 1 L 0.13 d OUTN g INN s TAIL b VSS}
    C {name M3 fingers 2 W 1 L 0.13 d TAIL g BIAS s VSS b VSS}
}
pattern ABBA
dummies 1
ring none
ports {INP INN OUTP OUTN TAIL VSS BIAS}
