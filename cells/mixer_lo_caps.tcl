name mixer_lo_caps
kit ihp-sg13g2
kind caparray
leaf cmim
devices {
    A {name C1 units 48 W 10 L 10 top GP bot LOP}
    B {name C2 units 48 W 10 L 10 top GN bot LON}
}
pattern A/A/B/B/B/B/A/A
dummies 1
ring {ptap VSS 0.6}
ports {LOP LON GP GN VSS}
