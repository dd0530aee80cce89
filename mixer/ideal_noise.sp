noise figure of the ideal conductance quad
* second method for the mixer's noise bench, never a signed-off block
* square lo drive, a resistor in series with each ideal switch and a negligible if load;
* the noise sources stand where the mixer's noise bench places them
.param flo=1.40042g frf=1.57542g alo=0.15 blo=0.42 vth=0.42 gon=0.1 rswitch=1m cpin=1f
.param level=-30 emf={sqrt(8 * 100 * 1e-3 * pwr(10, level / 10))}
.param tlo={1/flo}
.param nt=20p tgain=40n gstep=2p tnoise=16u
.param source_density=0 switch_density=0
.param source_rms={sqrt(source_density / (2 * nt))}
.param switch_rms={sqrt(switch_density / (2 * nt))}
.csparam nt={nt}
.csparam tgain={tgain}
.csparam gstep={gstep}
.csparam tnoise={tnoise}
.csparam frf={frf}

* lo drive
vsquare sq 0 pulse(1 -1 {tlo/4} 10f 10f {tlo/2-10f} {tlo})
blop lop 0 v = {blo} + {alo} * v(sq)
blon lon 0 v = {blo} - {alo} * v(sq)

* switches of gon at the lo peak, each with rswitch in series
.func gsw(x) {gon / alo * max(x - vth, 0)}
bm1 rfp m1 i = gsw(v(lop)) * v(rfp, m1)
bm4 rfn m4 i = gsw(v(lop)) * v(rfn, m4)
bm2 rfp m2 i = gsw(v(lon)) * v(rfp, m2)
bm3 rfn m3 i = gsw(v(lon)) * v(rfn, m3)
rm1 m1 ifp {rswitch}
rm4 m4 ifn {rswitch}
rm2 m2 ifn {rswitch}
rm3 m3 ifp {rswitch}

* rf source with the noise of each half and of the switches that conduct from each pin
vrfp srcp 0 sin(0 {emf / 2} {frf})
vrfn srcn 0 sin(0 {-emf / 2} {frf})
vnsp srcp halfp dc 0 trnoise({source_rms} {nt} 0 0)
vnsn srcn halfn dc 0 trnoise({source_rms} {nt} 0 0)
rsp halfp switchp 50
rsn halfn switchn 50
vnwp switchp rfp dc 0 trnoise({switch_rms} {nt} 0 0)
vnwn switchn rfn dc 0 trnoise({switch_rms} {nt} 0 0)

* if load
cifp ifp 0 {cpin}
cifn ifn 0 {cpin}

* one series resistor and one source half, each fed by a test current for .noise
rtest drain 0 {rswitch}
iswitch 0 drain dc 0 ac 1
rhalf half 0 50
ihalf 0 half dc 0 ac 1

.option method=gear

.include noise_densities.sp
.include noise_control.sp
.end
