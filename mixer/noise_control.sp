* control of the noise benches: the gain with the noise off, then the noise with the tone off
.control
* gain, noise off
save v(srcp) v(srcn) v(rfp) v(rfn) v(ifp) v(ifn) v(halfp) v(halfn) v(switchp) v(switchn)
tran $&gstep $&tgain 0 $&gstep
let vsrc = v(srcp) - v(srcn)
let vrf = v(rfp) - v(rfn)
let vif = v(ifp) - v(ifn)
wrdata noise_gain.dat vsrc vrf vif

* noise, tone off
alterparam emf = 0
alterparam switch_density = $switch_density
alterparam source_density = $source_density
reset
option interp
tran $&nt $&tnoise 0 $&nt
let vif = v(ifp) - v(ifn)
let sourcep = v(srcp) - v(halfp)
let sourcen = v(srcn) - v(halfn)
let switchp = v(switchp) - v(rfp)
let switchn = v(switchn) - v(rfn)
wrdata noise.dat vif sourcep sourcen switchp switchn
.endc
