two-tone intermodulation of the mixer, one run at each tone level
* the tones are 50 mhz apart, so the if products repeat every 40 ns and a fit
* that resolves them needs 80 ns after the settling
* shift moves both levels together, so that a sweep of it reads IIP3 at other tone levels
.param shift=0
.param level=-30 flo=1.40042g f1=1.57542g f2=1.62542g alo=0.15 cload=300f
.param emf={sqrt(8 * 100 * 1e-3 * pwr(10, level / 10))}
.param tstep=10p tstop=81.5n
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam shift={shift}

X1 rfp rfn lop lon ifp ifn bias vdd 0 mixer
vdd vdd 0 dc {vdd}

* lo
elo locm 0 bias 0 1
vlop lop locm sin(0 {alo} {flo})
vlon lon locm sin(0 {-alo} {flo})

* two tones, each of the level's available power, 100 ohm differential at vss
vp1 srcp tone sin(0 {emf / 2} {f1})
vp2 tone 0 sin(0 {emf / 2} {f2})
vn1 srcn tonen sin(0 {-emf / 2} {f1})
vn2 tonen 0 sin(0 {-emf / 2} {f2})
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
set levels = ( -30 -25 )
set index = 0
foreach level $levels
    let shifted = $level + shift
    alterparam level = $&shifted
    reset
    tran $&tstep $&tstop 0 $&tstep
    let vsrc = v(srcp) - v(srcn)
    let vrf = v(rfp) - v(rfn)
    let vif = v(ifp) - v(ifn)
    let next = $index + 1
    set index = "$&next"
    wrdata twotone_{$index}.dat vsrc vrf vif
end
.endc
.end
