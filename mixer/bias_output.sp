output of the replica bias, its resistance against a current drawn from the pin, and its supply sweep
* the runner puts the model libraries of the corner and the netlist under this line
.param vdd=1.08
X1 vdd bias 0 mixer_bias
vdd vdd 0 dc {vdd}
iload bias 0 dc 0

.control
op
let b_lo = v(bias)
let i_supply_ua = -i(vdd) * 1e6
print b_lo i_supply_ua

dc iload -1u 1u 1u
let r_bias = (v(bias)[0] - v(bias)[2]) / 2u
print r_bias

* bias and supply current against vdd, with nothing drawn from bias
dc vdd 0 1.19 5m
let v_bias = v(bias)
let i_supply = -i(vdd)
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata bias_output.dat v_bias i_supply
.endc
.end
