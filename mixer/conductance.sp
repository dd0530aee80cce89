conductance of one mixer_core switch against its gate voltage, and the replica bias b_lo
* the runner puts the model libraries of the corner under this line and resolves the
* includes against the netlist folder
.include ../build/spice/mixer_core.spice
.include ../build/spice/mixer_bias.spice

* lon low keeps m3 off, so the current into ifp flows through m1 alone
X1 0 0 lop 0 ifp 0 0 mixer_core
vlop lop 0 dc 0
vifp ifp 0 dc 1m

X2 vdd bias 0 mixer_bias
vdd vdd 0 dc 1.08

.control
op
let b_lo = v(bias)
print b_lo

dc vlop 0 1.08 5m
let v_gate = v(lop)
let v_ds = v(ifp)
let i_ifp = -i(vifp)
set wr_singlescale
set wr_vecnames
wrdata conductance.dat v_gate v_ds i_ifp
.endc
.end
