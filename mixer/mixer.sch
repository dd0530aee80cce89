v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=RFP}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=RFN}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=LOP}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=LON}
C {opin.sym} -400 -40 0 0 {name=p5 lab=IFP}
C {opin.sym} -400 0 0 0 {name=p6 lab=IFN}
C {opin.sym} -400 40 0 0 {name=p7 lab=BIAS}
C {ipin.sym} -400 80 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p9 lab=VSS}
C {mixer_core.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=RFP}
C {lab_pin.sym} -80 -40 0 0 {name=l2 lab=RFN}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=LOP}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=LON}
C {lab_pin.sym} 80 -60 0 1 {name=l5 lab=IFP}
C {lab_pin.sym} 80 -40 0 1 {name=l6 lab=IFN}
C {lab_pin.sym} 80 80 0 1 {name=l7 lab=VSS}
C {mixer_bias.sym} 0 300 0 0 {name=x2}
C {lab_pin.sym} -80 240 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 80 240 0 1 {name=l9 lab=BIAS}
C {lab_pin.sym} 80 380 0 1 {name=l10 lab=VSS}
