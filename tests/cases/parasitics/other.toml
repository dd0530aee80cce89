[library]
mag_path = ["leaf"]

[[cell]]
name = "mixer_bias"
layout = "build/mag/mixer_core.mag"
parasitics = "rc"
