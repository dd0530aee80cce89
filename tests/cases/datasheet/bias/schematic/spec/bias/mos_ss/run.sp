* run at ss, 1.08 V, 27 C
.param vdd=1.08
X1 vdd bias 0 mixer_bias
