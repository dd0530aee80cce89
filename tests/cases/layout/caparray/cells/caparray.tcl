name caparray
kit ihp-sg13g2
kind caparray
leaf cmim
devices {
    A {name C1 units 2 W 5 L 5 top TOPA bottom BOT}
    B {name C2 units 4 W 5 L 5 top TOPB bottom BOT}
}
pattern ABB/ABB
dummies 0
ring none
ports {TOPA TOPB BOT}
