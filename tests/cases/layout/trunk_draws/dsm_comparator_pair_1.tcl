name dsm_comparator_pair
kit ihp-sg13g2
kind pair
leaf nfet
devices {
    A {name M1 fingers 8 W 4 L 0.25 d XN g INP s TAIL b VSS}
    B {name M2 fingers 8 W 4 L 0.25 d XP g INN s TAIL b VSS}
}
pattern ABAB/BABA
dummies 1
ring {ptap VSS 0.6}
ports {INP INN XP XN TAIL VSS}
trunks {left {XN XP TAIL} right {INN INP}}
