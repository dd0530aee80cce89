name mixer_bias
kit ihp-sg13g2
kind mirror
leaf nfet
devices {
    A {name M1 fingers 4 W 5 L 0.13 d BIAS g BIAS s VSS b VSS}
}
pattern A
dummies 1
ring {ptap VSS 0.6}
ports {VDD BIAS VSS}
trunks {left {VDD} right {BIAS}}
resistors {R {name R1 units 16 plus VDD minus BIAS}}
