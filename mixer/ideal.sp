ideal time-varying conductance quad
* reference for the mixer analysis, never a signed-off block
* square = 1 for the square-wave drive; blo sets r; gk is the switch slope in S/V
.param square=0 blo=0.42 vth=0.42 alo=0.15 gk=100u
.param cpin=300f rload=0 emf=20m flo=1.40042g frf=1.57542g
.param tlo={1/flo}
.param tstep=2p tsettle=5n twindow=35n

* lo drive
vcos cos 0 sin(0 1 {flo} 0 0 90)
vsquare sq 0 pulse(1 -1 {tlo/4} 10f 10f {tlo/2-10f} {tlo})
blop lop 0 v = {blo} + {alo} * ({square} * v(sq) + (1 - {square}) * v(cos))
blon lon 0 v = {blo} - {alo} * ({square} * v(sq) + (1 - {square}) * v(cos))

* switches, zero below vth and linear above unless a table replaces gsw
.func gsw(x) {gk * max(x - vth, 0)}
bm1 rfp ifp i = gsw(v(lop)) * v(rfp, ifp)
bm4 rfn ifn i = gsw(v(lop)) * v(rfn, ifn)
bm2 rfp ifn i = gsw(v(lon)) * v(rfp, ifn)
bm3 rfn ifp i = gsw(v(lon)) * v(rfn, ifp)

* rf source, 100 ohm differential
vrfp srcp 0 sin(0 {emf/2} {frf})
vrfn srcn 0 sin(0 {-emf/2} {frf})
rsp srcp rfp 50
rsn srcn rfn 50

* if load, a capacitor on each pin with a resistor across it when rload is set
cifp ifp 0 {cpin}
cifn ifn 0 {cpin}
.if (rload > 0)
rifp ifp 0 {rload}
rifn ifn 0 {rload}
.endif

.csparam tstep={tstep}
.csparam tstop={tsettle+twindow}
.csparam rload={rload}

.option method=gear reltol=1e-6 abstol=1e-18 vntol=1e-9

.control
* the step control ignores charges below chgtol, and the capacitors of the resistive load hold under 1e-22 C
if $&rload > 0
  option chgtol=1e-30
end
tran $&tstep $&tstop 0 $&tstep uic
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ideal.dat vrf vif
.endc
.end
