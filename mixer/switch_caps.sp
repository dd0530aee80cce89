small-signal capacitances of the mixer_core switches with the gates at vgate
* the runner puts the model libraries of the corner and the netlist under this line
.param vgate=0.42

* one instance for each pin driven; every other pin is an ac ground at its dc level
X1 rfp1 rfn1 lop1 lon1 ifp1 ifn1 0 mixer_core
X2 rfp2 rfn2 lop2 lon2 ifp2 ifn2 0 mixer_core
X3 rfp3 rfn3 lop3 lon3 ifp3 ifn3 0 mixer_core

vlop1 lop1 0 dc {vgate} ac 1
vlon1 lon1 0 dc {vgate}
vrfp1 rfp1 0 dc 0
vrfn1 rfn1 0 dc 0
vifp1 ifp1 0 dc 0
vifn1 ifn1 0 dc 0

vlop2 lop2 0 dc {vgate}
vlon2 lon2 0 dc {vgate}
vrfp2 rfp2 0 dc 0 ac 1
vrfn2 rfn2 0 dc 0
vifp2 ifp2 0 dc 0
vifn2 ifn2 0 dc 0

vlop3 lop3 0 dc {vgate}
vlon3 lon3 0 dc {vgate}
vrfp3 rfp3 0 dc 0
vrfn3 rfn3 0 dc 0
vifp3 ifp3 0 dc 0 ac 1
vifn3 ifn3 0 dc 0

.control
ac lin 1 100e6 100e6
let omega = 2 * pi * real(frequency)

* the current into a driven pin is minus its source current; an ac-grounded pin
* takes minus the transcapacitance times j omega
let c_lop_ff = imag(-i(vlop1)) / omega * 1e15
let c_lop_rfp_ff = imag(i(vrfp1)) / omega * 1e15
let c_lop_ifp_ff = imag(i(vifp1)) / omega * 1e15
let c_rfp_ff = imag(-i(vrfp2)) / omega * 1e15
let c_ifp_ff = imag(-i(vifp3)) / omega * 1e15
print c_lop_ff c_lop_rfp_ff c_lop_ifp_ff c_rfp_ff c_ifp_ff
.endc
.end
