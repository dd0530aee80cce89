name mixer_core
kit ihp-sg13g2
kind quad
leaf nfet
devices {
    A {name M1 fingers 6 W 5 L 0.13 d IFP g LOP s RFP b VSS}
    B {name M2 fingers 6 W 5 L 0.13 d IFN g LON s RFP b VSS}
    C {name M4 fingers 6 W 5 L 0.13 d IFN g LOP s RFN b VSS}
    D {name M3 fingers 6 W 5 L 0.13 d IFP g LON s RFN b VSS}
}
pattern AB--CD/DC--BA
dummies 1
ring {ptap VSS 0.6}
ports {RFP RFN LOP LON IFP IFN VSS}
trunks {left {{IFP IFN} LOP} right {{RFP RFN} LON}}
