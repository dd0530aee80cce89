gain compression of the mixer, one run at each rf level
* the lowest level gives the small-signal gain; the others bracket the 1 db point
.param level=-40 flo=1.40042g frf=1.57542g alo=0.15 cload=300f
.param emf={sqrt(8 * 100 * 1e-3 * pwr(10, level / 10))}
.param tstep=10p tstop=24n
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam frf={frf}
.csparam flo={flo}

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

* the first six levels bracket the drawn mixer; while the gain has fallen less than
* 1.25 db at the last level, up to four more levels follow 2 db apart. the margin
* over 1 db covers the one-bin estimate below, which the post script does not use
set levels = ( -40 -18 -16 -14 -12 -10 -8 -6 -4 -2 )
set fixed = 6
set index = 0
set drop = 0
foreach level $levels
    if $index ge $fixed and $drop ge 1.25
        break
    end
    alterparam level = $level
    reset
    tran $&tstep $&tstop 0 $&tstep
    let vsrc = v(srcp) - v(srcn)
    let vrf = v(rfp) - v(rfn)
    let vif = v(ifp) - v(ifn)
    let next = $index + 1
    set index = "$&next"
    wrdata compression_{$index}.dat vsrc vrf vif

    * one-bin amplitudes over four if periods after 1 ns
    linearize vrf vif
    let window = (time ge 1n) and (time lt 1n + 4 / (frf - flo))
    let rf_cos = mean(vrf * cos(2 * pi * frf * time) * window)
    let rf_sin = mean(vrf * sin(2 * pi * frf * time) * window)
    let if_cos = mean(vif * cos(2 * pi * (frf - flo) * time) * window)
    let if_sin = mean(vif * sin(2 * pi * (frf - flo) * time) * window)
    let gain = 10 * log10((if_cos^2 + if_sin^2) / (rf_cos^2 + rf_sin^2))
    if $index eq 1
        set reference = "$&gain"
    end
    let fallen = $reference - gain
    set drop = "$&fallen"
    echo compression at level $level dBm the one-bin gain drop is $drop dB
end
.endc
.end
