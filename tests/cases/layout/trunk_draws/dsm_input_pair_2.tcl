name dsm_input_pair
kit ihp-sg13g2
kind pair
leaf nfet
devices {
    A {name M1 fingers 8 W 4 L 0.25 d OUTN g INP s TAIL b VSS}
    B {name M2 fingers 8 W 4 L 0.25 d OUTP g INN s TAIL b VSS}
}
pattern ABBA/BAAB
dummies 1
ring {ptap VSS 0.6}
ports {INP INN OUTP OUTN TAIL VSS}
trunks {left {INN INP TAIL OUTN} right {OUTP}}
