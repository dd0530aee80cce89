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
name = "conversion_gain"
figure = "conversion.gain_db"
min = -6
unit = "dB"
