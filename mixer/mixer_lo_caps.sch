v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=LOP}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=LON}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=GP}
C {iopin.sym} -300 0 0 0 {name=p4 lab=GN}
C {iopin.sym} -300 40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=48
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=GP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=LOP}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=48
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=GN}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=LON}
