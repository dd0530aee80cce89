share of the LO that reaches the switch gates through mixer_lo_caps
* the gates take B_LO through 100 kohm, as the rppd feed of the mixer will
X1 lop lon gp gn 0 mixer_lo_caps
X2 0 0 gp gn 0 0 0 mixer_core
vlop lop 0 dc 0 ac 0.5
vlon lon 0 dc 0 ac 0.5 180
vbias bias 0 dc 0.45
rfeedp gp bias 100k
rfeedn gn bias 100k

.control
ac lin 1 1.40042e9 1.40042e9
let gate_share = mag(v(gp) - v(gn))
print gate_share
.endc
.end
