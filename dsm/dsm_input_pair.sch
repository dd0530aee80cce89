v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=INN}
C {opin.sym} -320 -40 0 0 {name=p3 lab=OUTP}
C {opin.sym} -320 0 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -320 40 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -320 80 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1[1:8]
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2[1:8]
l=0.25u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD_TAIL
l=0.25u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
