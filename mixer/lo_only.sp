if offset and lo leakage of the mixer, lo alone
* the rf source is quiet but keeps its 100 ohm, so the lo that leaks to the
* rf pins is read across the source
.param flo=1.40042g alo=0.15 cload=300f
.param tstep=10p tstop={1n + 10 / flo}
.csparam tstep={tstep}
.csparam tstop={tstop}

X1 rfp rfn lop lon ifp ifn bias vdd 0 mixer
vdd vdd 0 dc {vdd}

* lo
elo locm 0 bias 0 1
vlop lop locm sin(0 {alo} {flo})
vlon lon locm sin(0 {-alo} {flo})

* quiet rf source
rsp rfp 0 50
rsn rfn 0 50

* if load
cifp ifp 0 {cload}
cifn ifn 0 {cload}

.option method=gear

.control
tran $&tstep $&tstop 0 $&tstep
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata lo_only.dat vrf vif
.endc
.end
