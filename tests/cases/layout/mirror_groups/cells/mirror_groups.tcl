name mirror_groups
kit ihp-sg13g2
kind mirror
leaf nfet
devices {
    A {name M1 fingers 1 W 1 L 0.13 d BIAS g BIAS s VSS b VSS}
    B {name M2 fingers 2 W 1 L 0.13 d OUTN g BIAS s VSS b VSS}
    C {name M3 fingers 2 W 1 L 0.13 d OUTP g BIAS s VSS b VSS}
}
pattern BCACB
dummies 1
ring {ptap VSS 0.6}
ports {BIAS OUTN OUTP SRC VSS}
