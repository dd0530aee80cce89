v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 0 -20 0 {lab=LOP}
N 20 0 100 0 {lab=VSS}
N 220 0 260 0 {lab=LON}
N 300 0 380 0 {lab=VSS}
N 500 0 540 0 {lab=LOP}
N 580 0 660 0 {lab=VSS}
N 780 0 820 0 {lab=LON}
N 860 0 940 0 {lab=VSS}
N 20 -120 20 -30 {lab=IFP}
N 860 -120 860 -30 {lab=IFP}
N 20 -120 860 -120 {lab=IFP}
N 860 -120 960 -120 {lab=IFP}
N 300 -80 300 -30 {lab=IFN}
N 580 -80 580 -30 {lab=IFN}
N 300 -80 580 -80 {lab=IFN}
N 20 30 20 80 {lab=RFP}
N 300 30 300 80 {lab=RFP}
N -40 80 20 80 {lab=RFP}
N 20 80 300 80 {lab=RFP}
N 580 30 580 80 {lab=RFN}
N 860 30 860 80 {lab=RFN}
N 580 80 860 80 {lab=RFN}
N 860 80 960 80 {lab=RFN}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=RFP}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=RFN}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=LOP}
C {ipin.sym} -300 0 0 0 {name=p4 lab=LON}
C {opin.sym} -320 40 0 0 {name=p5 lab=IFP}
C {opin.sym} -320 80 0 0 {name=p6 lab=IFN}
C {iopin.sym} -320 120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1[1:6]
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=M2[1:6]
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M4[1:6]
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3[1:6]
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 0 0 0 {name=p8 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 100 0 0 1 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=p10 sig_type=std_logic lab=LON}
C {lab_pin.sym} 380 0 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=p12 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 660 0 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=p14 sig_type=std_logic lab=LON}
C {lab_pin.sym} 940 0 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -120 0 1 {name=p16 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 440 -80 0 0 {name=p17 sig_type=std_logic lab=IFN}
C {lab_pin.sym} -40 80 0 0 {name=p18 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 960 80 0 1 {name=p19 sig_type=std_logic lab=RFN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MD_IFP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=p20 sig_type=std_logic lab=IFP}
C {lab_pin.sym} -20 240 0 0 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 270 0 1 {name=p22 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 20 240 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 240 0 0 {name=MD_IFN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 210 0 1 {name=p24 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 260 240 0 0 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 270 0 1 {name=p26 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 300 240 0 1 {name=p27 sig_type=std_logic lab=VSS}
