conductance of one mixer_core switch against its gate voltage, with both channel ends at vchannel
* the runner puts the model libraries of the corner and the netlist under this line
.param vchannel=0

* lon well below the channel keeps m2 and m3 off, so the current into ifp flows through m1 alone
X1 rf rf lop lon ifp 0 0 mixer_core
vrf rf 0 dc {vchannel}
vlon lon 0 dc {vchannel - 0.3}
vlop lop 0 dc 0
vifp ifp rf dc 1m

.control
dc vlop 0 1.08 5m
let v_gate = v(lop)
let v_ds = v(ifp) - v(rf)
let i_ifp = -i(vifp)
set wr_singlescale
set wr_vecnames
wrdata channel_conductance.dat v_gate v_ds i_ifp
.endc
.end
