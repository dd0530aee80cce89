drain current of one replica finger, diode-connected, against its gate voltage
* the runner puts the model libraries of the corner under this line and resolves the
* includes against the netlist folder
.include ../build/spice/mixer_bias.spice
.temp 27

* gate tied to drain, as in the replica, so the finger sees the replica's own v_ds
XM1 d d 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
vd d 0 dc 0

X2 vdd bias 0 mixer_bias
vdd vdd 0 dc 1.08

.control
op
let b_lo = v(bias)
let i_bias = -i(vdd)
print b_lo i_bias

dc vd 0 1.08 1m
let v_gs = v(d)
let i_d = -i(vd)
set wr_singlescale
set wr_vecnames
wrdata replica_iv.dat v_gs i_d
.endc
.end
