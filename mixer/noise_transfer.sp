transfer to the if from where the mixer's noise bench places its sources
* a small tone in series with the rfp pin at each sideband of the lo and its
* 3rd and 5th harmonics; each lands on its own if frequency, 10 mhz apart
.param flo=1.40042g frf=1.57542g alo=0.15 cload=300f probe=1m nt=40p
.param tstep=10p tstop=403n
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam frf={frf}
.csparam nt={nt}

X1 rfp rfn lop lon ifp ifn bias vdd 0 mixer
vdd vdd 0 dc {vdd}

* lo
elo locm 0 bias 0 1
vlop lop locm sin(0 {alo} {flo})
vlon lon locm sin(0 {-alo} {flo})

* quiet source halves, the tones between rsp and the rfp pin
rsp 0 tone0 50
vt1 tone0 tone1 sin(0 {probe} {flo + 175meg})
vt2 tone1 tone2 sin(0 {probe} {flo - 165meg})
vt3 tone2 tone3 sin(0 {probe} {3 * flo + 185meg})
vt4 tone3 tone4 sin(0 {probe} {3 * flo - 195meg})
vt5 tone4 tone5 sin(0 {probe} {5 * flo + 205meg})
vt6 tone5 rfp sin(0 {probe} {5 * flo - 215meg})
rsn 0 rfn 50

* if load
cifp ifp 0 {cload}
cifn ifn 0 {cload}

* one switch of the drawn size at v_ds = 0 with its gate at the lo peak, and
* one source half, each fed by a test current for .noise
bgate gate 0 v = v(bias) + {alo}
xswitch drain gate 0 0 sg13_lv_nmos w=30u l=0.13u ng=6 m=1
iswitch 0 drain dc 0 ac 1
rhalf half 0 50
ihalf 0 half dc 0 ac 1

.option method=gear

.include noise_densities.sp
.control
save v(ifp) v(ifn)
tran $&tstep $&tstop 0 $&tstep
let vif = v(ifp) - v(ifn)
wrdata noise_transfer.dat vif
.endc
.end
