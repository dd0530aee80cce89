on-resistance of each switch of mixer_core, gate at vdd
* x1 has LOP high (M1 and M4 on), x2 has LON high (M2 and M3 on)
X1 rfp1 rfn1 high low ifp1 ifn1 0 mixer_core
X2 rfp2 rfn2 low high ifp2 ifn2 0 mixer_core
vhigh high 0 dc {vdd}
vlow low 0 dc 0
vrfp1 rfp1 0 dc 0
vrfn1 rfn1 0 dc 0
vrfp2 rfp2 0 dc 0
vrfn2 rfn2 0 dc 0

* 100 uA into each IF pin keeps every switch deep in triode
ifp1 0 ifp1 dc 100u
ifn1 0 ifn1 dc 100u
ifp2 0 ifp2 dc 100u
ifn2 0 ifn2 dc 100u

.control
op
let ron_m1 = v(ifp1) / 100u
let ron_m4 = v(ifn1) / 100u
let ron_m3 = v(ifp2) / 100u
let ron_m2 = v(ifn2) / 100u
print ron_m1 ron_m2 ron_m3 ron_m4
.endc
.end
