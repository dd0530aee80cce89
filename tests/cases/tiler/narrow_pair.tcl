name narrow_pair
kit ihp-sg13g2
kind pair
leaf pfet
devices {
    A {name M1 fingers 2 W 2 L 0.5 d OUTP g INP s TAIL b VDD}
    B {name M2 fingers 2 W 2 L 0.5 d OUTN g INN s TAIL b VDD}
}
pattern ABBA
dummies 1
ring {ntap VDD 0.6}
ports {INP INN OUTP OUTN TAIL VDD}
