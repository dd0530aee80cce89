* run at tt, 1.08 V, 27 C
.temp 27
.param vdd=1.08
.param level=-40 flo=1.40042g frf=1.57542g alo=0.15 cload=300f
.param emf={sqrt(8 * 100 * 1e-3 * pwr(10, level / 10))}
.param tstep=10p tstop=24n
X1 rfp rfn lop lon ifp ifn bias vdd 0 mixer
rsp srcp rfp 50
rsn srcn rfn 50
.control
set levels = ( -40 -18 -16 )
set fixed = 2
.endc
.param signoff_spare0=0 signoff_spare1=0
.end
