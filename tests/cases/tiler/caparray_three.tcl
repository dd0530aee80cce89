name caparray_three
kit ihp-sg13g2
kind caparray
leaf cmim
devices {
    A {name C1 units 4 W 5 L 5 top TA bot BA}
    B {name C2 units 4 W 5 L 5 top TB bot BB}
    C {name C3 units 4 W 5 L 5 top TB bot BB}
}
pattern A/B/C/C/B/A
dummies 1
ring {ptap VSS 0.6}
ports {BA BB TA TB VSS}
