gain compression of the mixer, one run at each rf level
* the lowest level gives the small-signal gain; the others bracket the 1 db point
.param level=-40 flo=1.40042g frf=1.57542g alo=0.15 cload=300f
.param emf={sqrt(8 * 100 * 1e-3 * pwr(10, level / 10))}
.param tstep=10p tstop=24n
.csparam tstep={tstep}
.csparam tstop={tstop}

X1 rfp rfn lop lon ifp ifn bias vdd 0 mixer
vdd vdd 0 dc {vdd}

* lo
elo locm 0 bias 0 1
vlop lop locm sin(0 {alo} {flo})
vlon lon locm sin(0 {-alo} {flo})

* rf source, 100 ohm differential at vss
vrfp srcp 0 sin(0 {emf / 2} {frf})
vrfn srcn 0 sin(0 {-emf / 2} {frf})
rsp srcp rfp 50
rsn srcn rfn 50

* if load
cifp ifp 0 {cload}
cifn ifn 0 {cload}

.option method=gear

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set levels = ( -40 -18 -16 -14 -12 -10 )
set index = 0
foreach level $levels
    alterparam level = $level
    reset
    tran $&tstep $&tstop 0 $&tstep
    let vsrc = v(srcp) - v(srcn)
    let vrf = v(rfp) - v(rfn)
    let vif = v(ifp) - v(ifn)
    let next = $index + 1
    set index = "$&next"
    wrdata compression_{$index}.dat vsrc vrf vif
end
.endc
.end
