v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=PBIAS}
C {opin.sym} -320 -80 0 0 {name=p2 lab=OUTP}
C {opin.sym} -320 -40 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -320 0 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5[1:2]
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3[1:4]
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4[1:4]
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD_VDD
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
