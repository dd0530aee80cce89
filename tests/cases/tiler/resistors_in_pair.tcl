name resistors_in_pair
kit ihp-sg13g2
kind pair
leaf nfet
devices {
    A {name M1 fingers 1 W 5 L 0.13 d BIAS g BIAS s VSS b VSS}
    B {name M2 fingers 1 W 5 L 0.13 d VDD g BIAS s VSS b VSS}
}
pattern AB
dummies 1
ring {ptap VSS 0.6}
ports {VDD BIAS VSS}
trunks {left {VDD} right {BIAS}}
resistors {R {name R1 units 3 plus VDD minus BIAS}}
