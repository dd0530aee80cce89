single-sideband noise figure of the mixer
* ngspice adds no device noise to a transient, so trnoise sources stand beside
* the cell: one in each 50 ohm source half, and one in series with each rf pin
* for whichever switch conducts from that pin. .noise sets both densities first.
* mixer/analysis/noise_bench.py runs two copies side by side and sets tnoise.
.param flo=1.40042g frf=1.57542g alo=0.15 cload=300f level=-30
.param emf={sqrt(8 * 100 * 1e-3 * pwr(10, level / 10))}
.param nt=40p tgain=24n gstep=10p tnoise=3u
.param source_density=0 switch_density=0
.param source_rms={sqrt(source_density / (2 * nt))}
.param switch_rms={sqrt(switch_density / (2 * nt))}
.csparam nt={nt}
.csparam tgain={tgain}
.csparam gstep={gstep}
.csparam tnoise={tnoise}
.csparam frf={frf}

X1 rfp rfn lop lon ifp ifn bias vdd 0 mixer
vdd vdd 0 dc {vdd}

* lo
elo locm 0 bias 0 1
vlop lop locm sin(0 {alo} {flo})
vlon lon locm sin(0 {-alo} {flo})

* rf source, 100 ohm differential at vss, with the noise of each half and of
* the switches that conduct from each pin
vrfp srcp 0 sin(0 {emf / 2} {frf})
vrfn srcn 0 sin(0 {-emf / 2} {frf})
vnsp srcp halfp dc 0 trnoise({source_rms} {nt} 0 0)
vnsn srcn halfn dc 0 trnoise({source_rms} {nt} 0 0)
rsp halfp switchp 50
rsn halfn switchn 50
vnwp switchp rfp dc 0 trnoise({switch_rms} {nt} 0 0)
vnwn switchn rfn dc 0 trnoise({switch_rms} {nt} 0 0)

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
.include noise_control.sp
.end
