current of one mixer_core switch against its drain-source voltage, source at vss and gate at vgate
* the runner puts the model libraries of the corner and the netlist under this line
.param vgate=0.57

* lon well below vss keeps m2 and m3 off, so the current into ifp flows through m1 alone
X1 0 0 lop lon ifp 0 0 mixer_core
vlon lon 0 dc -0.3
vlop lop 0 dc {vgate}
vifp ifp 0 dc 0

.control
dc vifp -0.1 0.1 5m
let v_ds = v(ifp)
let i_ifp = -i(vifp)
set wr_singlescale
set wr_vecnames
wrdata switch_vds.dat v_ds i_ifp
.endc
.end
