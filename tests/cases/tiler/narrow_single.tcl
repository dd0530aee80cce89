name narrow_single
kit ihp-sg13g2
kind mirror
leaf pfet
devices {
    A {name M1 fingers 2 W 2 L 0.5 d OUT g OUT s VDD b VDD}
}
pattern AA
dummies 1
ring {ntap VDD 0.6}
ports {OUT VDD}
