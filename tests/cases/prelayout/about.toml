include = "tests/cases/prelayout/bias.limits.toml"

[[cell]]
name = "mixer_bias"
layout = "build/mag/mixer_bias.mag"
schematic = "build/spice/mixer_bias.spice"
parasitics = "rc"

[[bench]]
name = "bias"
deck = "mixer/bias.sp"

[[spec]]
name = "b_lo_low"
about = "replica bias, at least 0.3 V"
figure = "bias.b_lo"
min = 0.3
unit = "V"

[[spec]]
name = "b_lo_spread"
about = "replica bias, |mean| + 3 sigma over 3 samples"
figure = "bias.b_lo"
min = 0.2
max = 1.0
unit = "V"
samples = 3
statistic = "3sigma"
corners = ["mos_tt"]

[[spec]]
name = "bias_current"
figure = "bias.i_bias_ua"
max = 1
unit = "uA"
stretch = true

[[spec]]
name = "core_area"
figure = "mixer_core.area_um2"
max = 20000
unit = "um2"
