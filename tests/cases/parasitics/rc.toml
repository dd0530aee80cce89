[library]
mag_path = ["leaf"]

[[cell]]
name = "mixer_core"
layout = "build/mag/mixer_core.mag"
parasitics = "rc"
