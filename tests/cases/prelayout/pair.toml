include = "tests/cases/prelayout/bias.limits.toml"

[[cell]]
name = "mixer_bias"
layout = "build/mag/mixer_bias.mag"
schematic = "build/spice/mixer_bias.spice"
parasitics = "rc"

[[bench]]
name = "bias"
deck = "mixer/bias.sp"

[[bench]]
name = "replica"
deck = "mixer/bias.sp"

[[spec]]
name = "b_lo_low"
figure = "bias.b_lo"
min = 0.3
unit = "V"

[[spec]]
name = "replica_high"
figure = "replica.b_lo"
max = 0.3
unit = "V"
