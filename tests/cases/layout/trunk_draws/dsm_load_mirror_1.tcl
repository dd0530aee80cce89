name dsm_load_mirror
kit ihp-sg13g2
kind mirror
leaf pfet
devices {
    A {name M5 fingers 2 W 4 L 0.5 d PBIAS g PBIAS s VDD b VDD}
    B {name M3 fingers 4 W 4 L 0.5 d OUTN g PBIAS s VDD b VDD}
    C {name M4 fingers 4 W 4 L 0.5 d OUTP g PBIAS s VDD b VDD}
}
pattern BCAACB
dummies 1
ring {ntap VDD 0.6}
ports {PBIAS OUTP OUTN VDD}
trunks {left {PBIAS OUTP} right {OUTN}}
