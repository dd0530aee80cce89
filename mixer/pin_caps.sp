small-signal capacitance of each pin of mixer_core, every switch off
* one instance for each measured pin; the pins not measured sit on vlow
X1 low low low low ifp low 0 mixer_core
X2 low low low low low ifn 0 mixer_core
X3 rfp low low low low low 0 mixer_core
X4 low rfn low low low low 0 mixer_core
X5 low low lop low low low 0 mixer_core
X6 low low low lon low low 0 mixer_core
vlow low 0 dc 0

vifp ifp 0 dc 0 ac 1
vifn ifn 0 dc 0 ac 1
vrfp rfp 0 dc 0 ac 1
vrfn rfn 0 dc 0 ac 1
vlop lop 0 dc 0 ac 1
vlon lon 0 dc 0 ac 1

.control
* 100 mhz is far below the rc corners of the extracted wiring, so the susceptance is the lumped pin capacitance
ac lin 1 100e6 100e6
let omega = 2 * pi * real(frequency)

* current into the pin is minus the source current
let cap_ifp_ff = imag(-i(vifp)) / omega * 1e15
let cap_ifn_ff = imag(-i(vifn)) / omega * 1e15
let cap_rfp_ff = imag(-i(vrfp)) / omega * 1e15
let cap_rfn_ff = imag(-i(vrfn)) / omega * 1e15
let cap_lop_ff = imag(-i(vlop)) / omega * 1e15
let cap_lon_ff = imag(-i(vlon)) / omega * 1e15
let cap_if_diff_ff = cap_ifp_ff - cap_ifn_ff
let cap_rf_diff_ff = cap_rfp_ff - cap_rfn_ff
print cap_ifp_ff cap_ifn_ff cap_rfp_ff cap_rfn_ff cap_lop_ff cap_lon_ff cap_if_diff_ff cap_rf_diff_ff
.endc
.end
