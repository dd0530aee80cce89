replica bias of mixer_bias at vdd
X1 vdd bias 0 mixer_bias
vdd vdd 0 dc {vdd}

.control
op
let b_lo = v(bias)
let i_bias_ua = -i(vdd) * 1e6
print b_lo i_bias_ua
.endc
.end
