name pair_routes_past_first
kit ihp-sg13g2
kind pair
leaf nfet
devices {
    A {name M1 fingers 2 W 1 L 0.13 d OUTP g INP s TAIL b VSS}
    B {name M2 fingers 2 W 1 L 0.13 d OUTN g INN s TAIL b VSS}
}
pattern ABBA
dummies 1
ring {ptap VSS 0.6}
ports {INP INN OUTP OUTN TAIL VSS}
