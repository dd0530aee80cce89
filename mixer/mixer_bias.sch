v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -60 {lab=VDD}
N 0 30 0 60 {lab=BIAS}
N 200 -60 200 -30 {lab=BIAS}
N 200 30 200 60 {lab=VSS}
N 160 0 140 0 {lab=BIAS}
N 200 0 260 0 {lab=VSS}
C {ipin.sym} -300 -80 0 0 {name=p1 lab=VDD}
C {opin.sym} -320 -40 0 0 {name=p2 lab=BIAS}
C {iopin.sym} -320 0 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1[1:16]
w=0.5e-6
l=2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -60 0 0 {name=p4 sig_type=std_logic lab=VDD,R1_chain[1:15]}
C {lab_pin.sym} 0 60 0 0 {name=p5 sig_type=std_logic lab=R1_chain[1:15],BIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=M1
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -60 0 0 {name=p6 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 140 0 0 0 {name=p7 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 200 60 0 0 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=p9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 180 0 0 {name=MD_BIAS
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 150 0 1 {name=p10 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 160 180 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 210 0 1 {name=p12 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 200 180 0 1 {name=p13 sig_type=std_logic lab=VSS}
